* A copy of R_f at 0.3 V, so that a bench knows R_f at its corner without
* waiting for the output to settle.
vrfcopy rfcopy 0 dc 0.3
xrfcopy rfcopy 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=1720
* The kit's sheet resistance of xhigh_po at this corner, in kohm, which sets the
* temperature coefficient that ngspice drops from R_f.
vsheet rfsheet 0 dc {sw_sky130_fd_pr__res_xhigh_po_rs/1000}
