# Design notes

Each entry is a failure met while the channel was designed, with its cause and the fix that was made.

## Circuits

**Loads of 40 um length would not simulate.** pfet_01v8 and nfet_01v8 models stop at a length of 20.2 um, and ngspice reports "could not find a valid modelname". Each Gilbert load is four units of w = 10, l = 20 (800 um2 a side), which leaves the loads at gm/ID near 10 rather than deep in strong inversion.

**Full scale was a third short with the planned R_f.** The planned 7.6 Mohm assumed 75 nA at +10/+10 mV. The Gilbert cell gives 51 nA frozen and 47 nA equalized at tt, because the slope factor of these devices is near 1.6 rather than 1.4 and the input matrices lose part of each phase to settling. R_f is 12.7 Mohm (one xhigh_po body, w = 0.35, l = 1720) and C_f 6.3 pF, so full scale is 0.59 V at tt and tau stays near 80 us.

**Operating points landed on false solutions.** With R_f and the vcm divider drawn as chains of res_xhigh_po, the nodes between segments were held by resistors alone. Gmin stepping walked such a node to about 1e14 V, where the kit's voltage coefficient makes the resistor body negative, and the operating point looked converged (vcm at 3.2 V, outputs beyond the rails). Source stepping avoided it but sometimes overflowed the model's expression. Every resistor that sets a bias or the gain is now a single body, so no node hangs between resistors, and every bench checks the common modes and vcm before it prints a figure.

**A dc sweep jumped to a clipped or false state part way.** The linearity bench solves each of its 44 points as an operating point of its own instead of continuing a .dc sweep.

**Mirror ratios were off by 6 to 10%, with the output common mode at -142 mV.** Narrow-width effects differ between devices of different widths (a w = 5 replica against a w = 20 sink). Every mirror in the averager is built from identical unit devices.

**The OTA tail current was 1.5 to 5% high.** The tail's V_DS (0.22 to 0.40 V) differed from its replica's 0.2 V. The tail replica's drain now sits at a replica of the pair's source.

**The CMFB return mirror was 5% low.** Its diode sat at 1.2 V V_SD against 0.2 V at the folding nodes. The return diode is cascoded.

**The input common-mode loop had no phase margin.** It has two low-frequency poles, 13 pF of load gates on loadbias and about 25 pF with R_f/2 at the summing common mode. Miller capacitors from loadbias to the summing nodes formed a positive local loop with the sense amplifier, so the loop is compensated through a pfet cascode (3.2 pF from each summing node into its source).

**The output common mode under mismatch reached 25 mV.** Fold-current mismatch is corrected by the common-mode control pair at only half its gain, because the DC path halves it. The control pair's tail is 4 uA instead of 2 uA, which brought the worst of 10 samples at tt to 15 mV.

**Weak MOS devices could not form the CMFB's DC path.** With the sinks controlled directly, vbcm sat 0.1 to 0.33 V from vcm depending on the corner, and a MOS with that voltage across it is either saturated or changes its conductance by orders of magnitude between corners. The common mode is controlled through a pair that balances with cmctl at vcm, so vbcm = vdc = vcm, and the DC path is xhigh_po at 25 Mohm. Since the refresh capacitors were cut to 10 fF (see below), the DC path is about a tenth of their switched resistance and sets the loop's low-frequency gain.

**The exchange cell's netlist failed to parse.** A length parameter named `ln` collides with ngspice's logarithm. The parameters are `lgn` and `lgp`.

**The straight and crossed gate drives were skewed by up to 173 ps.** A plain two-inverter chain delays one drive by an inverter. An always-on pass gate now matches the input inverter's delay, so both drives see one stage, and the skew is 75 ps or less.

**The Y matrix is weakest mid-range, not at its lowest level.** With equal nfet and pfet sizes, conduction is lowest between 1.0 and 1.15 V, where the nfet fades before the pfet takes over. The switches bench sweeps each input level over its whole range.

**The core's output resistance was close to R_f.** The offset bench gave 0.80% of full scale at 3 sigma at fast_hot, and its summing-node current term followed the OTA's static term in every sample. Moving the core side of the summing-node sources by 10 mV at the frozen operating point (stability deck's operating point, each corner) showed 15 to 19 Mohm a side, set by the uncascoded pfet loads, where the offset budget assumed ten times R_f. The OTA's offset therefore reached the output 1.6 to 1.9 times over. The loads now have lvt pfet cascodes (two units of w = 4, l = 1 a side) whose gate comes from a replica under 400 kohm in the bias block, and the output resistance is 450 to 640 Mohm.

**Threshold shifts showed where the equalized offset comes from.** A 2 mV shift on one device group at a time, without mismatch, in the offset bench at fast_hot: the X pair and both input matrices give no offset at all, because an X offset multiplies a zero Y input, and the cascodes and output switches give under 0.01% of full scale. The loads and the Y devices act as a constant current at the core's outputs, which the output matrix alone chops, and a 2 mV shift of four load units gives 0.61% in the bench's window but 0.013% after 300 us. The transient starts from the phase-0 operating point, which holds this raw offset on the output, and the part of it that is still decaying in the window reaches the summing nodes through the OTA's finite gain. The CMFB repair below raised that gain fourfold. In two mismatch samples at fast_hot on the extracted core, before that repair, the window's figure and the one after 300 us differed by 0.13 and 0.16% of full scale.

**The summing-node common mode sat 5 to 13 mV above vcm.** The input common-mode loop's 0.5 uA sink worked with its drain at loadbias (0.4 to 0.8 V) against its replica's 0.2 V and ran 3 to 6% high, and the reference side of the sense mirror (xmb) worked at 1.3 V V_SD against 0.16 to 0.21 V for xma under the folding cascode's source. The loop corrected both through the sense pair. The sink now has a cascode at its replica's density, and xmb a cascode at xpq's density, which brings the error at fast_hot from 12.6 to 2.9 mV (stability deck's operating point). With mismatch the worst of 30 samples had reached 20.5 mV, beyond the 20 mV that every bench checks.

**The OTA phase margin read 15 degrees high.** The differential loop was opened by voltage injection alone at the OTA gates, which is exact only where the gate impedance far exceeds the summing node's, and the pair's 400 um2 gates do not. The stability testbench now injects a voltage and then a current at the same break and combines them (Middlebrook), as it does for the input common-mode loop. The margin is 85 to 86 degrees at the three corners, against 101 by voltage injection alone (`signoff sim signoff/detector.toml stability --corner C`).

**The refresh capacitors loaded the differential output.** Refresh capacitors of 1 pF switched at 400 kHz put about 2.5 Mohm from each output to its common mode, below the OTA's output resistance of about 8 Mohm. The equalized OTA gain was therefore 129 against 540 frozen, and each p2 edge moved the output by 57 mV at tt. The refresh capacitors are now 10 fF, which keeps 97% of the frozen gain and leaves a kick of 0.8 mV (function testbench, tt). They are shorted in phase 1 rather than connected to vcm and vbcm, because those switches stepped vcm by 0.5 mV at every p1 edge.

**The common-mode step crept and read as overshoot.** With 10 fF refresh capacitors, the DC path sets the loop's low-frequency gain, and it passed half the output common mode to cmctl while the sense capacitors passed about two thirds at high frequency. A step then crept for tens of microseconds, and switch charge on cmctl (0.25 mV at each p2 edge at slow_cold) set the trough. The cmctl-side switches are single nfets with matched dummies, and the DC path's divider now matches the sense capacitors (see the next note).

**The divider of one half doubled the output common-mode error.** With the refresh capacitors at 10 fF the unclocked divider from the outputs to cmctl and from cmctl to vdc sets the common-mode loop's DC gain, and with one half it left the output common mode 5 to 7 mV below vcm at tt and slow_cold, with a spread of 5.5 mV over the mismatch samples. The offset bench's windows reached 21.7 mV at tt and 24.2 mV at slow_cold in one sample each, against the 20 mV check (a fresh-clone CI run). A 1 pF capacitor from cmctl to vss had matched the sense capacitors to one half. Both are replaced by one 25 Mohm resistor from cmctl to vdc, which gives two thirds at DC, as the sense capacitors give against the control gates. A 200 nA step now moves the output common mode by 13 to 16 mV instead of 18 to 22 mV (cmstep bench of benches/crossings.toml at tt, slow_cold, fast_hot and ff with high passives). A divider of one (no resistor to vdc) gave 11 to 13 mV but 18 to 22% overshoot, since the sense capacitors cannot reach one against the control gates.

**The overshoot figure divided by the refresh ripple.** The step bench took the swing below the final value over the peak's excursion above it, which suits a loop that returns the common mode to its level before the step. With the DC path setting the loop's gain, the common mode settles 13 to 22 mV higher and peaks only about 1 mV above its final value, about as much as the refresh ripple, so the old figure read 37 to 84% at the crossings for a response with no ringing. The benches now take the largest swing past the final value over the largest departure from it. That is the old figure where the common mode departs upward from its final value, and the usual overshoot of a step where it departs from the base below it. The overshoot is 3.1 to 3.6% at the four corners run.

**The Y quad has 1,500 um2 a device.** At zero input the frozen-phase noise is the core's 1/f noise, about four fifths of it from the Y quad and the rest from the loads (noise bench at fast_hot, shares of its generators). It is highest at fast_hot, where 85 C raises U_T and so lowers the product against the quad's noise. Each Y unit is 37.5 um wide and 10 um long. A wider gate at the same length lowers the 1/f noise and keeps the quad in weak inversion, but it adds gate capacitance that the Y matrix must settle in every phase, which costs equalized gain. A longer unit leaves weak inversion and loses gain faster, and the loads cannot be made longer, because the kit's pfet_01v8 model bins end at 20 um. The widths below were run on the schematic core at fast_hot (`signoff sim` of the noise bench, which divides by the equalized full scale of its own offset deck):

| Y unit, w by l (um) | area a device (um2) | noise, % of full scale rms | equalized full scale (V) |
|---|---|---|---|
| 25 by 10 | 1,000 | 0.206 | 0.365 |
| 31 by 10 | 1,240 | 0.194 | 0.364 |
| 37.5 by 10 | 1,500 | 0.185 | 0.360 |
| 45 by 10 | 1,800 | 0.178 | 0.355 |
| 50 by 10 | 2,000 | 0.175 | 0.351 |
| 25 by 15 | 1,500 | 0.189 | 0.337 |

37.5 um leaves the figure 7% inside the limit for 1.3% of full scale and 4,191 um2 of core. In the sign-off run of commit 0d2ac29 the extracted core gives 0.143%, 0.106% and 0.186% at tt, slow_cold and fast_hot, and the equalized estimate 0.049% at fast_hot. The output ripple at +10/+10 mV rose from 4.9 to 6.6 mV peak to peak at tt (function bench). The longer settling of the larger Y gates after each swap would explain it, but the ripple was not traced further.

**The gate chopper drew ten times the offset that it took out.** The first chopped OTA had its three matrices on sx and kept the 400 um2 input pair. In the offset bench at fast_hot (`signoff sim` with 8 samples) the summing-node voltage term fell to 0.09% of full scale at 1 sigma, but R_f times the current in the gate links came to 1% at 1 sigma and 2% in one sample. A transient of one sample with the gate voltages saved showed two causes. Each swap moves the pair's gate charge, about 1.8 pF a gate, between the summing nodes, so the gate matrix puts 1/(4 C_g f) of about 1.4 Mohm between them, against 10.8 Mohm of R_f. On sx every chopper edge also follows a phase with so low, and the summing-node voltage at the end of those phases carries the core's raw phase current through the OTA's finite transconductance (about 0.55 mV in that sample), so the gate matrix rectified it. The matrices now run on so, which toggles at every phase edge, so the chopped offset and the core's phase term change sign together and drop out of the switched charge. The pair is now 25 um2 a side (w = 12.5, l = 2), which raises the switched resistance about fourfold. Its 1/f noise does not show in the noise figure (0.188% at fast_hot before and after).

**The quadrant error rose from 0.10 to 0.29% of full scale at fast_hot with the chopper.** The unchopped channel gave 0.10% (README results of commit 8c3a070), and the fresh-clone CI run of commit 54ad0e0 gives 0.29%. In that run's function bench at fast_hot the summing-node voltage at full scale is -1.07 mV at +/+ and +1.45 mV at +/-, and the gate chopper's current, which follows that voltage through the gate matrix's switched resistance, adds R_f times 1.2 and 1.7e-10 A. The two swings differ by a summing-node offset of about 0.19 mV that both share, so the OTA's gain over the two swings is 290 rather than 340 on one and 250 on the other. The OTA drives R_f into the summing node and the CMFB's DC path to cmctl (25 Mohm a side at tt) beside its own output resistance R_o, so its gain at full scale is gm1 (R_o || R_f || R_dc). A frozen operating point at +10/+10 mV that prints the pair's gm (a scratch deck run by `signoff sim` of a configuration that includes signoff/detector.toml, commit 54ad0e0) gives:

| corner | pair gm | frozen gain | load | R_f parallel R_dc | R_o |
|---|---|---|---|---|---|
| tt | 60.7 uS | 489 | 8.1 Mohm | 8.4 Mohm | 188 Mohm |
| slow_cold | 69.2 uS | 644 | 9.3 Mohm | 9.7 Mohm | 250 Mohm |
| fast_hot | 54.5 uS | 356 | 6.5 Mohm | 7.1 Mohm | 76 Mohm |

The folds', sinks' and cascodes' output resistance therefore costs 4% of the gain at tt and slow_cold and 9% at fast_hot, and even an infinite R_o would bring the quadrant error at fast_hot only to about 0.27%. The pair already works at gm/ID of 20 (18 at fast_hot), near the weak-inversion limit, so more gm needs more tail and folding current (about 6 uA of supply for 50% more gm), and a wider pair raises the gate matrix's switched capacitance and with it the multiplier on the unchopped remainder. The DC path's resistors at four times their length raised the frozen gain to 650 at tt and 471 at fast_hot in the same deck, but their ratio to the refresh capacitors' switched resistance sets the common-mode loop's DC gain and its step response. None of these raises the gain without a cost to supply current, offset or the common-mode loop, so the OTA is left as it is, with the quadrant error at a tenth of its 3% limit.

**The cascodes' mismatch reached the summing nodes through the folds' conductance.** With the pair at 25 um2 the summing-node remainder still had a sigma of about 100 uV in operating points of the averager alone in both chopper states (8 seeds at fast_hot), although the pair, the folding sources and the sinks are chopped. The cascodes sit outside the choppers, and a cascode's threshold mismatch moves its source by as much, which drives current through whatever conductance the fold or the sink has. The folding sources worked at 0.14 to 0.16 V with a V_dsat of 0.12 V, the CMFB's return mirror at the folds was in triode, and the fold had 5 to 7 uS, the sink 2 uS. Longer cascodes alone (80 and 24 um2) lowered the fold's voltage further, because their replicas kept a length of 1 um, and made it worse. The vbp, return-mirror and vbn units now have twice the width (V_dsat 0.09 and 0.11 V), the replicas have the cascodes' length, and the fold has 2 uS and the sink 0.6 uS. The remainder's sigma over the same seeds is 33 uV.

**The offset window saw the start-up transient through the gate chopper.** The offset bench started from the phase-0 operating point, which holds the core's raw phase current on C_f, about 95 mV on the output in the zero-input window at fast_hot in one sample. That puts V_out/A on the summing nodes, which the gate chopper turns into current. The window gave 0.148% of full scale for that sample, against 0.089% from a run that held zero input for 392 us and took the same average from 352.8 us on. The offset and test-mode benches now hold the outputs together, and the summing nodes together, through bench switches that are closed at the operating point and open 1 ns into the run, so C_f starts empty. The window then gives 0.087% and -0.115% for the two samples tried, against 0.089% and -0.117% after 392 us.

**The output common mode sat 5 mV below vcm, with a spread of 3.5 mV.** In the fresh-clone CI run on commit 54ad0e0, the output common mode of the offset bench's 30 samples (cm_out_mv, the middle of cmdev_out_min and cmdev_out_max) had a mean of -4.7, -5.5 and -4.6 mV and a sigma of 3.4, 3.6 and 3.3 mV at tt, slow_cold and fast_hot, so mean minus 3 sigma reached -16.3 mV against the benches' 20 mV check. A scratch operating-point deck of the channel with phase 0 frozen and p1 high, run with ngspice on the offset bench's netlist order and seeds, put each of the first ten samples at tt 1.0 to 1.2 mV above the bench's figure at a small fraction of its cost. With nominal devices it gave -4.3, -5.6 and -4.0 mV, and a common-mode current of 20 nA into the outputs moved them by 0.82, 0.73 and 0.92 mV, so the loop held the outputs with 22 to 27 uS.

Most of the systematic part came from the control pair. xc1a and xc1b had their drains on the folds at 1.36 V and xc2a and xc2b on cmret at 0.46 V (tt), and channel-length modulation made the cmctl side draw about 5% more at equal gates, which is 2.6 mV at cmctl and 3.9 mV at the outputs. Small V_SD differences between the replicas and the units that they set (xpr at 0.200 V against the folds' 0.191 V, for example) made up the rest. The xhigh_po DC path's voltage coefficient moved the common mode at +10/+10 mV by less than 0.03 mV with nominal devices.

The spread was taken from the change of the output common mode for a 1 mV threshold shift of each MOS in the bias, averager and CMFB, weighted by the kit's threshold mismatch (3.356 mV um for nfet_01v8 and 5.856 mV um for pfet_01v8, over the square root of W L), which is the only MOS mismatch that the kit draws. The weighted sum predicted a sigma of 5.0, 5.3 and 4.9 mV, and gave the operating points of the first three samples at tt within 0.2 mV. The 30 CI seeds happen to fall below that prediction. The largest terms were the replicas that set many units from one, each weighted by the current that it sets. The tail replica and the sink replica took their 0.5 uA from separate iref mirror outputs (xpb3 and xpb1), whose mismatch reached the outputs through 12 units, and xpr with its feed xnb3 set all 20 folding units.

| Sigma at the outputs, slow_cold | Commit 54ad0e0 | Commit 50bb83b |
|---|---|---|
| folding-source replica xpr | 3.2 mV | 0.75 mV |
| tail replica's feed (xpb3, now the folding unit xpt) | 2.3 mV | 1.1 mV |
| sink replica's feed xpb1 | 2.3 mV | 0.08 mV |
| feed of xpr, xnb3 | 1.7 mV | 0.40 mV |
| tail replica xtr | 1.2 mV | 0.68 mV |
| sink replica xnr | 1.0 mV | 0.04 mV |
| control pair, four devices | 0.56 mV | 0.56 mV |
| every MOS | 5.3 mV | 1.8 mV |

**The control pair and the replicas now hold the output common mode.** Three changes were made to the averager. The tail replica takes its 0.5 uA from one folding-source unit at vbp with its own cascode (xpt, xptc), so the tail, the folds and the sinks all scale with the sink replica's current. The errors of xpb1 and xnr then cancel at the outputs, and those of xpr and xnb3 count against 4 uA instead of 10 uA. Resistors of 0.6 Mohm (xrca, xrcb) bring the drains of xc1a and xc1b to within 0.03 V of cmret at the three corners, because the resistance and the pfet thresholds move together (res high at slow_cold, res low at fast_hot). The control pair runs at 6 uA in twelve tail units with W/L of 5 at the same 80 um2 a device, which raises its transconductance from 18 to 33 uS a device at tt, and the return mirror has six diode units and three return units a side. The loop now holds the outputs with 42, 47 and 37 uS at tt, slow_cold and fast_hot, the operating point with nominal devices sits at -0.45, -0.74 and -0.90 mV, and the sensitivities predict a sigma of 1.7, 1.8 and 1.6 mV.

A divider of one in the DC path (no resistor to vdc) was tried first, on commit ef61d52. It gave a sigma of 1.5 to 1.7 mV over the 30 seeds in the operating-point deck, but the startup bench's step then read 24.8% overshoot at tt, because the sense capacitors cannot follow to one against the control gates and the resistors' own capacitance on cmctl. The divider stays at two thirds.

What is left of the mean is switch charge. The p2 switches on cmctl (xs11 and xs15 with their dummies) leave net charge on cmctl at every cycle, and the clocked output common mode settles about 1.9 mV below the operating point. In offset sample 1 at tt on commit 54ad0e0 (window -5.4 to -8.5 mV), removing the refresh capacitors left the window at -5.3 to -7.9 mV, while removing those switches as well, or holding p1 and p2, brought it to -5.2 to -6.6 mV. The offset bench's window now sits about 1.3 to 1.6 mV below the operating point.

The offset's 3-sigma figure at fast_hot came out at 0.290% of full scale in these samples, against 0.231% on commit 54ad0e0, with the gate chopper's term at a sigma of 0.051% against 0.034%. The devices added to the averager change every sample's draw, because every instance after xpt takes its mismatch in a new order, so the two runs compare different draws rather than the same devices. A second draw of 30 samples at fast_hot (`signoff sim signoff/detector.toml offset --corner fast_hot --samples 30 --seed 2`, on commit 54ad0e0 and on the merged circuit of commit 25ed19b) gave an offset sigma of 0.075% of full scale before and 0.078% after, the gate chopper's term 0.039% and 0.040%, and 3-sigma figures of 0.243% and 0.280%. In that draw commit 54ad0e0 also lost one sample, which the bench refused with its output common mode at -20.2 mV. The model bench's 30 clocked averager draws give the gate chopper's current a sigma of 11.0 pA at fast_hot, against 14.4 pA before. No change of the spread was found beyond the sampling error of a sigma from 30 draws (about 13%), and the stretch row at fast_hot is met with 0.01% of full scale to spare in CI's draw and 0.02% in the second. Test mode moved the same way in the fresh-clone CI runs of commits 54ad0e0 and 78264c7: over its 10 samples at fast_hot the sigma of testmode_error_pct went from 0.065 to 0.094% of full scale and the worst sample from 0.11 to 0.23% (limit 0.6%), and at tt from 0.049 to 0.066%. These are new draws as well, and no second draw of test mode was run, so a share of the stronger control pair in the spread is neither shown nor ruled out.

| Offset bench, 30 samples | tt | slow_cold | fast_hot |
|---|---|---|---|
| cm_out_mv mean, commit 54ad0e0 | -4.74 | -5.47 | -4.64 |
| cm_out_mv sigma, commit 54ad0e0 | 3.42 | 3.61 | 3.29 |
| cm_out_mv mean - 3 sigma, commit 54ad0e0 | -14.99 | -16.31 | -14.52 |
| cm_out_mv mean, commit 50bb83b | -1.81 | -1.61 | -2.35 |
| cm_out_mv sigma, commit 50bb83b | 1.42 | 1.51 | 1.38 |
| cm_out_mv mean - 3 sigma, commit 50bb83b | -6.06 | -6.14 | -6.51 |
| cm_out_mv mean + 3 sigma, commit 50bb83b | +2.45 | +2.91 | +1.80 |
| offset_pct 3 sigma, commit 54ad0e0 | 0.164 | 0.111 | 0.231 |
| offset_pct 3 sigma, commit 50bb83b | 0.197 | 0.124 | 0.290 |

The figures for commit 54ad0e0 come from its fresh-clone CI run, and those for commit 50bb83b from `signoff sim signoff/detector.toml offset --samples 30` at each corner. The other benches were run once at the three corners (`signoff sim` of function, stability, startup, noise, switches, linearity, sine and model, and testmode with 10 samples), and testmode_clocked at tt. Supply current at tt rose from 28.6 to 30.7 uA. The startup bench's cm_error went from -6.3, -6.7 and -6.2 mV to -2.6, -2.1 and -3.2 mV and its step overshoot from 4.2, 5.1 and 4.4% to 6.7, 7.8 and 6.0% at tt, slow_cold and fast_hot. The input common-mode loop's margin went from 56.0, 61.0 and 54.1 degrees to 59.0, 60.3 and 59.3 degrees, and the OTA's phase margin moved by less than 0.4 degrees. Noise (0.188% at fast_hot), full scale, the quadrant error, the effective gain, the p2 kicks, the switches' resistance and the nonlinearity (0.253% at slow_cold with the silicon swing, against 0.249%) moved by less than 2% of their values, and the sine mean and the model's error (0.024% of full scale at slow_cold) by less than 3%. The test-mode error's worst sample grew from 0.09, 0.06 and 0.11% to 0.16, 0.10 and 0.23% of full scale at tt, slow_cold and fast_hot, against 0.6%.

**Power-down drew half a microampere in the exchange drivers at fast_hot.** With every bias off, the channel still drew 522 nA at fast_hot in phase 0 with p1 and p2 low, the levels that the sequencer holds in power-down (the powerdown deck with rst_n held low, run with ngspice on its composed netlist). In any static state one pfet of each inverter in the exchange cell's gate drive is off with the whole supply across it, and phase 0 holds every select high, so the input inverter's pfet and the cross driver's pfet are both off in each of the six matrices. The kit's ff model at 85 C makes such a pfet leak far more at l=0.15 than at any longer length, and far more than an nfet. Operating points of single devices at fast_hot with the supply across them gave these leakages in nA:

| device | l=0.15 | l=0.18 | l=0.25 | l=0.5 |
|---|---|---|---|---|
| pfet_01v8, w=0.42 | 3.4 | 0.59 | 0.037 | 0.00006 |
| pfet_01v8, w=0.84 | 31.8 | 1.23 | 0.0034 | 0.00002 |
| pfet_01v8, w=2 | 80.9 | 1.01 | 0.0017 | 0.00001 |
| pfet_01v8, w=4 | 122 | 0.83 | 0.0018 | 0.00001 |
| nfet_01v8, w=0.42 | 0.014 | 0.0069 | 0.018 | 0.0069 |

The exchange cell now takes the length of its drivers' pfets and a factor on their width as parameters (ldp and kdp), whose defaults keep the drawn core as it is (LVS of the core matches). The input matrices and the three choppers take l=0.18 with the pfets 1.2 times wider, which keeps their on-current (163 uA against 160 uA for the input inverter's pfet at fast_hot, at full gate drive and half the supply across it) and leaves about 1 nA a device. The core's own matrix still leaks 63.5 nA. The first power-down inverters in the bias and the averager, with a pfet of l=0.15 like the CMFB's, drew 32 nA each in power-down, and pull-ups of l=0.15 would leak 3.4 nA into their bias nodes in normal operation, 0.7% of the 0.5 uA at vbp. The inverters' pfets and the pull-ups are now l=0.5.

**The vcm divider's switch lowered vcm by 2.3 mV.** A minimum pfet at the top of the divider gave cmdev_vcm of -2.07 mV at tt against +0.20 mV without it (stability bench), and in power-down it leaked 3.4 nA through the divider, which left vcm at 4.8 mV. A pfet of w=4 and l=0.5 lowers vcm by 0.60, 0.55 and 0.69 mV at tt, slow_cold and fast_hot and leaks next to nothing. With it, test-mode sample 5 at fast_hot took its phase-2 operating point on the divider's false solution (vcm near -15.5 kV), which the same draw with the divider tied straight to vdd did not. The test-mode decks now start vcm at mid-supply, as the offset bench does, and that sample then gives 0.166% of full scale, against 0.165% with the divider tied to vdd.

## Layout

**The generators drew every device at the origin.** `sky130::sky130_fd_pr__nfet_01v8_draw` resets the box before it draws, so a device cannot be placed by the box. Each unit device is drawn into a cell of its own and placed as an instance, and the layout script reads its stripes and gate contacts back from the saved cell.

**The extracted core had an offset of -0.86% of full scale, against none on the schematic.** The offset bench, run at tt without mismatch on the extracted core in place of the schematic one (`signoff sim` on a copy of signoff/core.toml that holds the offset bench), traced it to the select nets' coupling into cellp and celln. Charge that a select edge puts on a core output goes to the summing node that the output leaves, so any difference between the two outputs' coupling to one select net is rectified. Two causes were found. With the channel tracks in order of first use, selpass faced cellp across the nearly empty rows of the output matrix and across a tap rail (3.4 fF against 0.5 fF into celln). With the drivers in the switch rows, the straight driver sat beside a cellp switch and the crossed driver beside a celln switch. Every group of select tracks is now fenced by a vss track on each side, the tracks of each pair alternate their order from one channel to the next, and the drivers have rows of their own between the nfet and pfet switches. The couplings of so, straight and selpass into the two outputs now agree to 0.01 fF, those of cross and selb to 0.13 fF, and the offset of the extracted core is 0.01% at tt, 0.02% at slow_cold and 0.01% at fast_hot.

**The load cascodes brought the extracted core's offset back to 0.09% of full scale.** The four cascodes were placed in a row of their own between the pfet switches and the loads, so the bias nets across the rail from the drain pairs were no longer the same in neighbouring channels (celln faced loadbias over 2.2 fF against none from cellp), and the alternation no longer cancelled. Fencing each pair of drain tracks from such a net with a vss track halved the offset. The rest came from the select tracks, which run out to their spines past the ends of the fences, where celln faced selb and cross unshielded. With every fence as long as its channel, the couplings of each select net into cellp and celln agree to 0.005 fF, and the offset bench without mismatch on the extracted core (`signoff sim` with `--samples 0` on a copy of signoff/core.toml that holds the offset bench) gives -0.010% at tt, -0.004% at slow_cold and -0.018% at fast_hot.

**The extracted row failed while the neighbouring blocks were listed as cells.** A row fails on the schematic when its bench holds a listed cell with no layout. signoff/core.toml lists the core alone, gives gilbert and exchange as further schematic files for LVS, and brings the bias, averager, CMFB and input matrices in through `[spice] include`. signoff/detector.toml lists the core with its layout beside the averager, CMFB and bias, so every detector bench simulates the extracted core, and the exchange of the input matrices comes in through `[spice] include`. A change to the core's schematic alone no longer reaches the benches, so the short Y quad fault shortens the units in the layout script as well as in the netlist.

**The test-mode decks held two cores.** The testmode bench composes its decks itself, and channel.inc brought in the schematic core after the extracted one that signoff supplies. The deck runner now leaves out an include whose subcircuits the netlist already holds, as signoff does for a plain deck.

## Benches and logic

**The noise row was referred to the frozen output.** The noise bench divided its frozen-phase noise by the phase-0 operating point's output at +10/+10 mV. At fast_hot that output is about 10% above the equalized full scale that every other row takes (0.400 V against 0.364 V), because the equalized product loses gain while the input matrices settle after each swap and the refresh capacitors load the OTA. The noise therefore read 0.188% of full scale where it was 0.207%, against 0.2%, and the model's noise did the same. The noise bench now runs the offset deck beside its noise deck and divides by the equalized full scale of the offset deck's two windows, and the model divides by its own equalized full scale. A unit test holds the figure to the equalized full scale whatever the frozen output. The Y quad was then widened (see its note under Circuits).

**The linearity bench's false solution moved with the wider Y quad.** In the crossings run of commit 9f90e07 the point x = +6 mV, y = +10 mV at fast process, 1.71 V and 85 C solved with vcm at 15.5 kV, the vcm divider's false solution, in spite of the deck's nodeset. tt at 85 C, whose full-scale point had solved with the outputs at 2.25 kV on commit 622355b, now solved correctly. The records runs at tt and 55 C and at slow_cold and 0 C met the same false solution in the model bench, which took it into its model error (20% and 60% of full scale). Every change of the netlist moves the path of gmin stepping, so no nodeset settles this for good. The linearity deck now solves a point again by source stepping alone when vcm or the output common mode lands more than 0.1 V from mid-supply, and the model bench refuses a sweep point off its common mode as the linearity bench does. The retry acts only on such a point, so the linearity figures at the three corners are unchanged (0.090875% at fast_hot before and after).

**The noise plot read its temperature from a deck that the noise bench no longer has.** scripts/plots.py took each run's temperature from the title line of run.sp, which signoff writes for a deck bench only. Once the noise bench became a command bench of two decks, `scripts/plots.py` stopped with no run.sp in the noise folders of the sign-off run of commit 0d2ac29. The script now reads the `.temp` line of run.sp, or of header.spice, which signoff writes beside a command bench's decks.

**A simulator's diagnostic file was committed.** ngspice writes bsim4v5.out into its working folder when a model parameter draws a warning, and the gm/ID script ran it in the repository's root. The script now runs ngspice in its build folder, and the file is removed and ignored by git.

**Operating points stopped on an overflow in xhigh_po.** In a fresh-clone CI run, one offset sample at fast_hot and the planted short Y quad's noise run at tt printed "out of range for ^" in the body expression of the CMFB's 25 Mohm resistor to vdc, and signoff voids any run that prints an ngspice error. The first, direct Newton attempt of the operating point had driven that resistor's voltage beyond 1e80 V before dynamic gmin stepping found the right solution. Every simulation now starts its operating point with gmin stepping (`noopiter` in the configurations' options), and the failed offset sample then gives -0.061% of full scale without an error.

**The sequencer's outputs were 0 V at the operating point.** d_cosim holds its outputs low until Icarus first runs, after the operating point, and Icarus misses a reset that is low from time zero. The bench glue ORs sx, sy and so with reset and ANDs p1 and p2 with it, so a transient that starts in reset starts in phase 0. Reset is held over at least one rising clock edge.

**A second analysis hung ngspice.** Icarus cannot be restarted inside one ngspice run. Every deck with the sequencer runs exactly one transient. The testmode bench runs two decks, one of frozen-phase operating points and one transient, under one command.

**The equalized zero-input output was 0.6% of full scale off in every sample.** The transient started from the full-scale operating point, and the output was still relaxing through the measurement window, so the summing-node voltage carried V_out/A of the OTA's finite gain. Zero-input windows now start from a zero-input operating point, and R_f comes from a copy of the resistor in the bench rather than from a full-scale operating point.

**Noise analysis stopped after an alter.** The noise analysis's own operating point did not converge with KLU, and the input source had no AC value. Noise decks use `.options sparse` and give the input source `ac 1`.

**Vectors of one operating point were gone after the next.** Each analysis makes a new current plot. Decks print each value right after the analysis that makes it.

**The noise generators' shares added up to several times the total.** The integrated noise plot holds each device's total as well as each of its generators, so summing every entry counts the noise twice. The noise bench sums the generators only and checks that their squares add up to the integrated total within 1% before it prints a figure.

**The offset window lies close enough to the settled offset.** The offset bench starts its transient from the phase-0 operating point and averages the zero-input output over the four periods from 12.8 to 52.8 us, while part of the raw offset held at the start is still decaying. A deck that held zero input for 350 us and took the same average from 312.8 to 352.8 us was run on four mismatch samples at fast_hot on the extracted core (`signoff sim` of a scratch configuration that includes signoff/detector.toml, samples 1 to 4). The early and late output offsets differed by 0.109, 0.083, 0.038 and 0.010 mV, or at most 0.03% of full scale, where the two samples before the CMFB repair differed by 0.13 and 0.16%. The bench keeps its short window.

**CI used 189 processor-minutes on 8 cores.** The fresh-clone CI runs on commits 427b6ec and 90e831a took 177 and 189 processor-minutes, where the run on 31a6c1c had taken 110 and the benches added since need about 10. The offset bench's 90 samples took 96 and 115 of them. One offset sample at tt took 45 s of processor time alone and also with two samples at a time, and 77 s on average among the eight that sign-off runs side by side, so the simulations cost about 1.65 times their own time when all eight cores are busy, and the figure moves with the machine's load. A third run, on commit 381b1bb, gave the same figures in 2257 s and 222 processor-minutes (offset 119, startup 44). A machine of two cores is estimated at about 115 processor-minutes. Moving the startup bench's entry first in signoff/detector.toml did not start its three 5 to 12 minute runs earlier, because signoff starts the runs in the order of the specification's rows, so the spec check still ends on them (1758 s of the 1929 s run).

**An offset sample landed on a false operating point.** In the fresh-clone CI run on commit 6f9b7e4, offset sample 29 at fast_hot took its operating point with vcm at -15.5 kV, the false solution of the mid-supply divider's xhigh_po bodies that the model's decks already meet, and its common-mode check stopped the run. The offset bench now starts the operating point with vcm at mid-supply (`.nodeset`), and that sample then solves with vcm at 0.940 V. Turning gmin stepping off solved it as well, but changes the path of every operating point.

**The stability bench passed an inverted OTA loop.** With the folding chopper's select tied to vss, the OTA's loop is positive in phase 0, and the operating point still converged to the balanced solution of the symmetric circuit. The bench took the margin as 180 degrees plus the loop's phase at crossover, and the positive loop, whose phase starts near +180 degrees, read 264 degrees at every corner (`signoff sim` of the stability bench on a copy with that fault), which met the 55 degree row. The bench now also reads the loop's phase at 10 Hz and takes the margin a full turn lower where it starts above 90 degrees, so the inverted loop reads -96 degrees. The margins of the channel itself did not move (83.4 to 84.8 degrees).

**The offset and test-mode samples were made cheaper.** Each change was kept only where the figures of the same seeds moved by less than 0.005% of full scale (offset and test mode) and 0.1% (full scale), at fast_hot and slow_cold. The transients cap their step at 50 ns instead of 20 ns, since every clock and sequencer edge is a breakpoint anyway: 14% fewer time points, 5.7 s of 67 s for one offset sample and 3.3 s of 30 s for one test-mode equalized deck at fast_hot (on a loaded machine), with offset_pct moved by at most 0.0037%, full scale by 0.0075% and testmode_error_pct by 0.0019% over 4 offset and 2 test-mode samples at each of the two corners. Saving fewer vectors gained nothing, because device evaluation is about 70% of a run. Once the runs start balanced (see the offset window above), half a period after phase 0 begins is enough to settle: the zero-input window from 7.8 us gave offset_pct within 0.0006% of the window from 12.8 us in 4 samples at each corner, and one from 2.8 us differed by up to 0.011%, so it was not used. Full scale is taken over two periods instead of four, within 0.032% (same samples). The offset transient is 77.9 us instead of 102.9 us and the test-mode equalized transient 47.9 us instead of 52.9 us. One offset sample at fast_hot now takes 12,024 time points and 58.8 s against 18,301 points and 68.5 s for the unchopped channel's deck before these changes, both run side by side on the same loaded machine, although the chopped averager costs 31% more time per point.

**CI's processor time with the chopped OTA.** The fresh-clone CI run on commit 135b918 took 1884 s on 8 cores and 159 processor-minutes as .ci/run prints them, against the budget of 190. The run on commit 8c3a070 had taken 147. The model bench's 30 clocked averager draws add about 3.5 processor-minutes a corner and run again at tt in its fault, the phase-margin fault adds about one, and the chopped averager costs about 31% more time per point in every bench of the channel. The cheaper offset and test-mode samples (above) win back part of that.

**The noise spectrum came out one point long.** Writing the output spectrum for the datasheet from the plot named noise1 failed, because the operating points before the noise analysis had already taken that number, and with a summary count of 1000 in the noise line ngspice kept only every 1000th point of the spectrum. The deck now writes the spectrum from the plot before the integrated one (`setplot previous`) with a summary count of 1, which keeps every point and every generator's total. The noise figures did not move (0.188% at fast_hot before and after).

**The datasheet check found no test-mode figure.** In the fresh-clone CI run on commit 427b6ec, `make datasheet-check` stopped with "the run printed no testmode_error_pct", although sign-off had judged that row. A command bench's figures are in the command.log of its run folder, not in run.log or post.log, which were the only files that the datasheet writer and the plot script read. Both now read command.log as well, through one reader in scripts/datasheet.py.

**The stability bench reached inside the averager.** It opened the differential loop by altering the averager's metal links by device name, injected at the pair's side of those links, and printed the pair's current and tail voltage by device and node name. An extracted block is flat and its devices are renamed, so phase_margin and cm_stability would fail at every corner once the averager is drawn. The loop is now broken at the channel's own zero-volt sources on the gate links (vgatep and vgaten in channel.inc), by voltage injection through those sources and then by current injection into gate_p and gate_n, and the two are combined by Middlebrook's formula as before. The input common-mode loop is still opened at vloadbias. In place of the pair's operating point, the bench prints the averager's supply current, read at a zero-volt source on its vdd port (averager_supply_ua, 18.3 to 19.7 uA), beside the common-mode checks. `signoff sim` of the stability bench at tt, slow_cold and fast_hot on commit 54ad0e0 and on commit 5febbef printed the same figures to five digits.

| corner | phase_margin_deg | voltage_only_margin_deg | cm_margin_deg |
|---|---|---|---|
| tt | 84.517 | 85.628 | 55.975 |
| slow_cold | 84.795 | 85.834 | 61.025 |
| fast_hot | 83.436 | 84.616 | 54.077 |

Voltage injection alone reads 1.0 to 1.2 degrees above the combined figure with the 25 um2 pair, where it read 15 degrees above with the earlier 400 um2 pair, so the bench's comment no longer gives a figure. With the folding chopper on vss (the planted fault, applied to a copy of each commit) phase_margin_deg is -95.5, -95.2 and -96.6 degrees at tt, slow_cold and fast_hot, on both commits.

**The switches bench read nodes inside the cells it measured.** It checked the exchange cells' drivers at their internal straight and cross nodes, and it forced the CMFB's refresh capacitor plate (refop) directly. Each exchange cell now has ap at the swept level, an 2 mV above it and both b ports 1 mV above it. A straight path then draws current out of bp and into bn and a crossed path does the reverse, so a cell whose select or drivers are wrong gives currents of the wrong sign and no figure. The off path of each b port now subtracts from the on path's current instead of adding to it, which can only raise the figure.

The refresh capacitor's plates reach the CMFB's ports only through the capacitor, so no DC measurement at the ports isolates the output switch. The bench reads the transfer admittance from outp, and separately from outn, to cmctl in phase 2 and subtracts that of phase 1, which removes the sense capacitor and the 25 Mohm path. The real part of its inverse is R_out(1 + C_a/C_r) + R_cmctl(1 + C_b/C_r), where C_a and C_b are the plates' own capacitances. Multiplied by C_r it is the refresh path's settling time constant in phase 2, and it is never below the output switch's on-resistance. It is taken at 10 and 100 MHz, which differ by at most 0.2%, and it departs erratically above 1 GHz, beyond the path's corner. A scratch deck that probed refop and refcp of the schematic CMFB at slow_cold found the largest figure at an output of 1.00 V, made of 37.9 kohm in the output switch (the former figure), 28.3 kohm in the cmctl switch at vcm, and the plates' share, with C_r at 11.2 fF. The time constant is then 0.85 ns against the 625 ns phase. Wiring on the drawn CMFB's plates will raise C_a and C_b, and this figure with them. `signoff sim` of the switches bench at the three corners on commit 54ad0e0 (before) and on commit 6f62225 (after) gave these figures in kohm.

| corner | ron_x_kohm | ron_y_kohm | ron_out_kohm | ron_cmfb_kohm |
|---|---|---|---|---|
| tt | 0.8476, 0.8493 | 0.6053, 0.6053 | 11.281, 11.307 | 19.00, 41.16 |
| slow_cold | 1.2870, 1.2935 | 1.0524, 1.0524 | 22.224, 22.353 | 37.94, 75.83 |
| fast_hot | 0.7136, 0.7145 | 0.4826, 0.4828 | 8.121, 8.133 | 13.66, 30.89 |

**The start-up bench simulated edges that did nothing.** In the fresh-clone CI run of commit 54ad0e0 on the machine where every run below was made (1776 s, 147.5 processor-minutes as .ci/run prints them), the start-up bench's three runs took 743 to 833 s each, the longest runs of CI, and started last. The transient had no step cap of its own, so ngspice capped the step at tstep (20 ns) through all 2.09 ms, and the stopped millisecond alone took about 50,000 points. The clock was gated by multiplying it with an enable, which left the pulse source setting breakpoints at every edge after the gate closed. The clock is now a pulse source with a pulse count (the eighth argument of PULSE in ngspice 45), which sets no breakpoint after its last pulse, and the step cap is 1 us. On a deck with 192 us of clock at tt, the 1 us cap took 27,251 points and 104 processor-seconds against 82,509 points and 206 s with the 20 ns cap, and moved cm_error_mv by 0.019 mV and cmfb_overshoot_pct by 0.008 points.

The old deck ran the clock for 1092 us, where its figures need only settled common modes. Once the loops lock, about 80 us into the run, the output common mode approaches its final value with a time constant near 23 us, and with the step placed 100 us after the ramp cm_error_mv read -7.22 mV at tt against -6.28 mV after 1 ms. The started window now ends 250.9 us after the ramp, the step follows at 280.9 us and the clock stops at 341.9 us, ahead of the same millisecond with the clock stopped. Against the CI run's figures at tt, slow_cold and fast_hot, cm_error_mv moved by at most 0.007 mV, cmfb_overshoot_pct by at most 0.015 points, and the step's peak and final level by at most 0.004 mV (`signoff sim` of the bench at each corner). At tt the new deck took 190 processor-seconds and 48,760 points against 785 s and 280,503 points for the old deck run beside it, and slow_cold and fast_hot took 162 and 241 s. Note that the startup row's text still names 1 ms after the supply ramp. The figure taken 250.9 us after the ramp agrees with the one taken after 1 ms to within 0.007 mV at the three corners.

reltol = 1e-3 in the deck cut the run at tt to 109 s, but moved cm_error_mv by 0.12 mV at tt, 0.20 mV at slow_cold and 0.16 mV at fast_hot and cmfb_overshoot_pct by 0.14 points at fast_hot, because the common mode is itself held by switched charge. The bench keeps 1e-4.

**The offset bench's full scale needs only one period.** Full scale is now averaged over one period after half a period of settling, as the zero-input window is, and the transient is 62.9 us instead of 77.9 us. Samples 1 to 4 at fast_hot took 133 processor-seconds against 180 s for the old deck, run side by side (`signoff sim` of a scratch configuration that includes signoff/detector.toml, `--samples 4`, one core a run), and sample 1 took 9,702 time points against 12,084. Over samples 1 to 4 at fast_hot and slow_cold, full scale moved by at most 0.047% (fast_hot, sample 2) and offset_pct by at most 0.00005% of full scale. The zero-input figures did not move at all, since the transient is the same up to the input step. The common-mode checks now end at 62.8 us instead of 77.8 us, which raised cmdev_out_min by up to 0.054 mV.

**The simulator's options were loosened only where the figures held.** A deck's own `.options` line comes after the header's options in the composed deck, and the later line takes precedence (a small diode deck took 39 points with reltol 1e-2 in either place, against 739 with 1e-4 alone). Processor seconds are the user and system time of each `signoff sim` command, which includes a few seconds of signoff's own. Each lever was run beside the deck without it, one core a run, at fast_hot first and at slow_cold and tt where it was kept, and compared with the CI run's figures for the same seeds. Figures that are small errors in % of full scale (offset_pct, testmode_error_pct, quadrant_error_pct, sine_mean_error_pct) were held within 0.005% of full scale, and every other figure within 0.1% of its value.

| Bench | Lever | Processor seconds, before and after | Largest move | Kept |
|---|---|---|---|---|
| sine | step cap of 50 ns | 170 and 151 at fast_hot | sine_mean_error_pct by 0.0004% | yes |
| sine | reltol 1e-3 and the 50 ns cap | 170 and 92 at fast_hot; 107 at slow_cold and 100 at tt after | sine_mean_error_pct by 0.0016% | yes |
| function | step cap of 50 ns | 117 and 104 at fast_hot; 101 at slow_cold and 107 at tt after | quadrant_error_pct by 0.0010%, p2_kick_out_pct by 0.03% of its value | yes |
| function | reltol 1e-3 | 117 and 81 at fast_hot | p2_kick_out_mv by 1.0%, p2_kick_sum_mv by 1.3% | no |
| testmode | reltol 1e-3 in the equalized deck | 110 and 79 at fast_hot (samples 1 to 4) | testmode_error_pct by 0.011% at fast_hot and 0.015% at slow_cold | no |
| model | step cap of 50 ns in the clocked decks | 257 and 239 at tt | injection_sigma_pa by 8.7% at slow_cold | no |
| model | chopped draws averaged after half a period | 257 at tt before, 228 after in a later run | injection_sigma_pa by 1.7%, remainder_sigma_uv by 0.28% | no |
| offset | step cap of 100 ns instead of 50 ns | 173 and 169 at fast_hot (samples 1 to 4) | offset_pct by 0.0065% (fast_hot, sample 4) | no |
| offset | method=gear | 71 and 86 at fast_hot (samples 1 and 2) | offset_pct by 0.006%, full scale by 0.21% | no |
| offset | trtol=14 | 71 and 71 at fast_hot (samples 1 and 2) | none | no |

trtol changed neither a figure nor a time point, because the step in the offset bench is set by the breakpoints of the clock and sequencer edges and by the 50 ns cap, never by the truncation error. The 100 ns cap saved only 4% of the points, since most steps fall between edges closer than that. Gear took 18 to 19% more points. The model's clocked decks keep their 20 ns steps, since the gate chopper's current in each draw, about 10 pA, is a charge balance.

**CI's processor time fell to 0.94 of commit 54ad0e0's, not to 0.7.** The estimate below was made before the output common mode was centred. In the CI run of commit 54ad0e0 on this machine, the detector's runs took about 3456 s for the offset bench, 2321 s for start-up, 1072 s for the model (273 s of it in its fault), 863 s for test mode, 466 s for sine and 324 s for function, each run on one core. Scaled by the side-by-side ratios above, start-up falls to about 590 s, offset to about 2550 s, sine to about 250 s and function to about 290 s, which is about 48 processor-minutes less, or about 99.5 of the 147.5 processor-minutes, about 0.67 of that run. The offset bench's 90 samples now hold about 43% of CI's processor time, the model 18%, test mode 14% and start-up 10%. The start-up bench no longer sets the end of the run.

Two fresh-clone runs of .ci/run with an empty HOME were then made on this machine one after the other, with nothing else running. Commit 54ad0e0 took 1776 s and 147.5 processor-minutes as .ci/run prints them. Its spec group took 1416 s and ended on the start-up bench's three runs, which ran alone for the last 8 minutes, and its faults took 275 s. Commit 78264c7, with the cheaper benches, the stability bench read at ports and the centred output common mode, took 1536 s and 138.7 processor-minutes, or 0.94 of the first. Its spec group took 1053 s and ended on the model bench's three runs (about 6 minutes each), and its faults took 358 s, most of it the model bench's rerun at tt under the three-tail-units fault. The wall times of each bench's runs, added up, were:

| bench | runs | commit 54ad0e0 | commit 78264c7 |
|---|---|---|---|
| offset | 90 | 57.6 min | 65.3 min |
| startup | 3 | 38.7 min | 12.1 min |
| model | 3 | 13.3 min | 18.3 min |
| testmode | 30 | 14.4 min | 16.4 min |
| sine | 3 | 7.8 min | 5.7 min |
| function | 3 | 5.3 min | 6.5 min |
| every other bench | 16 | 3.9 min | 4.9 min |

The estimate missed for two reasons. The centred common mode made every simulation of the averager dearer. Two offset samples at fast_hot, run as four commands side by side on two cores each, took 109 processor-seconds on commit 54ad0e0, 100 s on commit e3fcda7, 88 s with the benches of e3fcda7 and the averager of 54ad0e0, and 89 s with the averager of e3fcda7 but its drain resistors xrca and xrcb taken as metal links. The new averager therefore costs about 14% in every channel simulation, and most of that is its two xhigh_po drain resistors, which the model bench's averager decks feel most. The rest is the machine's own spread, which reached 25% between fresh-clone runs of one tree (177 to 222 processor-minutes, above). With the start-up bench short, all eight cores stay busy to the end of the spec group, where the earlier run had three of them busy for its last 8 minutes.

The offset bench's 90 samples now hold about half of CI's processor time, the model bench 14% and the test-mode bench 13%. The 50 ns cap and trtol moved neither their time points nor a figure, and the clock's own edges are not what costs. Two offset samples at fast_hot on commit 31cdef4 took 91.4 processor-seconds as they stand and 91.2 s with the clock's edges at 20 ns instead of 1 ns, run side by side, and 87.7 s with the clock taken from a sine source, which sets no breakpoint at all (a diagnostic that moves the figures, not a change). The last ran afterwards with fewer runs beside it, so its 4% is an upper bound. The time goes into the switching that the sequencer's edges set off in the channel. The target of 0.7 is not reached, and it stands in signoff/pending. The lever left is the control pair's drain resistors, which could give way to a level shift that matches the drain voltages without an xhigh_po body.

**ngspice ran two threads a simulation.** The ngspice here is built with OpenMP and starts two threads unless `num_threads` is set, and neither configuration set it. With one offset sample at fast_hot alone on the machine, the run took 31.1 s of wall time and 59.4 s of processor time, and the second thread sat at 100% in libgomp while the main thread loaded the matrix (ngspice's `rusage`: 18.9 s of the 29.2 s analysis in matrix load). The same sample with `.option num_threads=1`, beside the first, took 33.6 s of wall time on one thread and printed the same figures to the last digit. Both configurations now put `num_threads=1` in their ngspice options, which every deck and command bench takes from the run's header. In CI the saving is smaller than on a quiet machine, because eight simulations with two threads each already shared eight cores, and the wall times of each bench's runs, added up, barely moved (offset 59.9 against 61.0 minutes, model 16.5 against 16.2).

Two fresh-clone runs of .ci/run with an empty HOME were made one after the other on this machine. Commit 54ad0e0 took 2143 s and 169.8 processor-minutes as .ci/run prints them, and its spec group took 1756 s and ended on the start-up bench's three runs (870 to 951 s each). Commit 1621312, the first with one thread a simulation, took 1386 s and 116.8 processor-minutes, 0.69 of the first, and its spec group took 989 s and ended on the model bench's three runs (about 325 s each). Both passed with both configurations in SIGNOFF PASS. Other work used one or two cores beside both runs for part of their time. The fresh-clone run of 54ad0e0 in the previous note, on a quiet machine, took 147.5 processor-minutes, against which 116.8 is 0.79. This machine's spread between runs of one tree is large (177 to 222 processor-minutes above), and the two runs of 54ad0e0 differ by 15%, more than the margin to 0.7, so the target stays in signoff/pending until a quiet side-by-side pair shows it.

**An offset draw at tt fell onto the drain resistors' false operating point.** In a fresh-clone CI run of commit 706516a, which added pd to the sequencer and its bench wrapper, offset sample 25 at tt solved its operating point with the output common mode at -877 mV, and the bench refused it, so offset and output_cm failed. The same draw on a copy of commit 4cb05de, which carries the same change, put the control pair's drain node beyond 1e5 V and the folding node at -0.86 V, the false solution of the xhigh_po body that the divider met earlier. The control pair's drain resistors as linear high_po of 0.69 um width solve that draw normally. They save about 3% of an offset sample's processor time side by side and cost about 1,800 um2, and the sequencer's power-down came back with them.

**The control pair's drain resistors are high_po.** xrca and xrcb are now res_high_po bodies of w = 0.69 and l = 1290, 0.608 Mohm at tt, in place of xhigh_po bodies of w = 0.35 and l = 81. The kit models high_po as plain linear resistors with a temperature coefficient, while the xhigh_po body is a behavioural element whose voltage coefficient is evaluated at every iteration. A high_po body is 890 um2 against 28 um2. At w = 0.35 the poly CD of the ss and ff corners moves the body by about 3% against its res corner, and the drains parted from cmret by up to 0.050 V (l = 610), so the wider body was taken. Note that ngspice applies the high_po's coefficient (0.591, 0.608 and 0.628 Mohm at -40, 27 and 85 C in `signoff sim` at tt), so the match below needs no correction for silicon, unlike that of the xhigh_po bodies, whose coefficient ngspice drops (0.597 Mohm at all three).

The drain levels come from a scratch operating-point deck with the stability bench's frozen phase 0 and nominal devices, run by `signoff sim` of a configuration that includes signoff/detector.toml, on commit 4cb05de (xhigh_po) and commit 0bd978c (high_po).

| Operating point | tt | slow_cold | fast_hot |
|---|---|---|---|
| V(da) - V(cmret), xhigh_po | -0.009 V | -0.002 V | +0.025 V |
| V(da) - V(cmret), high_po | -0.025 V | +0.034 V | -0.033 V |
| output common mode, xhigh_po | -0.45 mV | -0.74 mV | -0.90 mV |
| output common mode, high_po | -0.35 mV | -0.99 mV | -0.56 mV |

The cost was measured by running both commits at the same time, each as `signoff sim signoff/detector.toml offset --corner fast_hot --samples 2 --seed 1 -j 1` on one core, with the user time taken by `/usr/bin/time -f %U`. Four pairs gave 97.6 and 91.1 s, 86.3 and 83.2 s, 73.1 and 70.3 s, and 66.5 and 67.8 s, or 323.5 s against 312.4 s in all (3.4% less). ngspice's own count for sample 10001, with both decks and a copy with xrca and xrcb as metal links run side by side, gave the same 36,560 to 36,680 iterations and 11,661 to 11,699 time points, and analysis times of 33.3 s (xhigh_po), 32.1 s (high_po) and 31.8 s (metal links). The high_po bodies therefore cost about as little as metal links. On this machine, with one command a core, the xhigh_po bodies cost 4 to 7% of an offset sample side by side (70.8 against 67.4 s and 79.0 against 73.5 s with metal links) and 4.4% of ngspice's analysis time, not the 11% measured with four commands on two cores each (see above).

Three other replacements were tried:

- Cascodes on both sides of the pair (lvt nfets of w = 40 and l = 4 on xc1a, xc1b and on xc2a with xc2b, gates on vbcm) matched the drains to within 6 mV, but the 0.32 V from cmsrc to cmret at slow_cold left the pair only 0.13 V of V_DS. That circuit took 1.9% and 1.3% more processor time than commit 4cb05de side by side, so four BSIM4 devices cost more than the two xhigh_po bodies.
- A diode-connected pfet from the fold needs a V_SG of 0.895, 0.987 and 0.821 V at 1.5 uA (tt, slow_cold, fast_hot). A pfet_01v8 of w = 20 and l = 8 gives 1.21 V at tt, and bringing it 0.3 V lower in weak inversion would take a width ratio in the thousands. An lvt pfet of the same size gives 0.670, 0.853 and 0.504 V, whose spread over the corners is twice the 0.17 V needed. Neither was timed.
- A high_po body of w = 0.35 saved 2.9% and 5.2% side by side (l = 646), but matched the drains only to within 0.050 V (above).

In the offset runs below, sample 25 at tt on commit 4cb05de was refused by the bench with its output common mode at -877 mV. The deck of that sample solves its operating point with da, between xrca and xc1a, at 1.23e5 V and fa at -0.86 V, the false solution of xhigh_po bodies seen elsewhere in these notes, and the transient starts from it. The same sample on commit 0bd978c solves normally. The figures for commit 4cb05de at tt are therefore taken over 29 samples.

Replacing the xhigh_po bodies changes the mismatch draws of every device that follows them in the netlist. Single samples of cm_out_mv moved by up to 1.8 mV either way between the two commits, and the runs compare two draws of the same distribution more than the same devices. The rows were run on both commits with `signoff sim signoff/detector.toml offset --corner C -j 3` at each corner (30 samples), `signoff sim signoff/detector.toml startup stability function --corner tt,slow_cold,fast_hot -j 3` and `signoff sim signoff/detector.toml testmode --corner tt,slow_cold,fast_hot -j 3`.

| Row (figure) | Corner | Commit 4cb05de | Commit 0bd978c |
|---|---|---|---|
| output_cm, cm_out_mv 3 sigma | tt | -6.11 mV (29 samples) | -6.06 mV |
| | slow_cold | -6.12 mV | -6.47 mV |
| | fast_hot | -6.48 mV | -6.29 mV |
| cm_out_mv mean | tt, slow_cold, fast_hot | -1.77, -1.58, -2.32 mV | -1.54, -1.72, -1.86 mV |
| cm_out_mv sigma | tt, slow_cold, fast_hot | 1.45, 1.51, 1.39 mV | 1.51, 1.58, 1.48 mV |
| offset and offset_stretch, offset_pct 3 sigma | tt | -0.197% (29 samples) | -0.199% |
| | slow_cold | -0.124% | -0.127% |
| | fast_hot | -0.290% | -0.289% |
| offset_silicon_hot | fast_hot | -0.293% | -0.292% |
| startup, cm_error_mv | tt, slow_cold, fast_hot | -2.60, -2.13, -3.21 mV | -2.50, -2.36, -2.87 mV |
| cmfb_stability, cmfb_overshoot_pct | tt, slow_cold, fast_hot | 6.74, 7.76, 6.00% | 6.73, 7.59, 6.00% |
| phase_margin, phase_margin_deg | tt, slow_cold, fast_hot | 84.25, 84.58, 83.09 | 83.73, 84.01, 82.69 |
| cm_stability, cm_margin_deg | tt, slow_cold, fast_hot | 58.98, 60.26, 59.27 | 59.48, 60.52, 59.65 |
| function_tt, full_scale_v | tt | 0.5951 V | 0.5951 V |
| function, quadrant_error_pct | tt, slow_cold, fast_hot | 0.228, 0.157, 0.291% | 0.229, 0.157, 0.290% |
| ota_effective_gain, ota_gain_ratio | tt, slow_cold, fast_hot | 0.9485, 0.9460, 0.9448 | 0.9464, 0.9430, 0.9427 |
| p2_kick_out and p2_kick_sum | slow_cold | 0.1557 and 0.1009% | 0.1557 and 0.1009% |
| supply_current | tt | 30.66 uA | 30.66 uA |
| test_mode, worst of 10 samples | tt, slow_cold, fast_hot | 0.157, 0.096, 0.233% | 0.170, 0.104, 0.242% |

output_cm at slow_cold moved by 0.35 mV, against 0.39 mV for a tenth of its margin, with its mean 0.14 mV lower, in the direction that the operating point gives (0.25 mV lower, with the drains 0.034 V above cmret) and its sigma 5% higher, well inside the sampling error of 30 draws. The other two corners moved the other way. The offset rows moved by at most 0.003% of full scale. The phase margin fell by 0.4 to 0.6 degrees and the effective gain by 0.2 to 0.3%. Each high_po body puts about 47 fF from each end to the substrate, one of them on a folding node, against 1.3 fF for the xhigh_po body, and the w = 0.35 body, with a quarter of the area, gave a phase margin of 84.14 and 83.01 degrees at tt and fast_hot (`signoff sim signoff/detector.toml stability`).

**The zero-input window needs one period, as full scale does.** The offset bench averaged its zero-input window over four periods (7.8 to 47.8 us) and the test mode's equalized deck over the same four; both now average one period after the same half period of settling, and their transients are 32.9 and 17.9 us instead of 62.9 and 47.9 us. Each period's own average was first printed from one run of the old offset deck (samples 1 to 4 at fast_hot and 1 and 2 at tt): offset_pct moved from period to period by 0.0003 to 0.0008% of full scale, in one direction in each sample, and the first period alone lay within 0.002% of the four-period figure. Then the old and new decks were run side by side on the same seeds (`signoff sim ... --samples 4 --seed 1`, and `--samples 2` for test mode), the old one on commit e87322f:

| Bench | Corner | Processor seconds, old and new | Largest move |
|---|---|---|---|
| offset, 4 samples | slow_cold | 201.8 and 97.8 | offset_pct by 0.00018%, full_scale_v by 1 uV, cm_out_mv by +0.16 to +0.20 mV |
| offset, 4 samples | fast_hot | not timed (run apart) | offset_pct by 0.0007%, full_scale_v by 1 uV, cm_out_mv by +0.22 to +0.24 mV |
| offset, 2 samples | tt | not timed (run apart) | offset_pct by 0.0002%, cm_out_mv by +0.25 mV |
| test mode, 2 samples | fast_hot | 90.8 and 47.5 | testmode_error_pct by 0.0006% |
| test mode, 2 samples | slow_cold | 93.5 and 45.4 | testmode_error_pct by 0.0002% |

Every offset and test-mode figure stayed within 0.005% of full scale. cm_out_mv, the middle of the output common mode's lowest and highest values over the windows, moved by the same +0.16 to +0.25 mV in every sample, at most 0.07% of full scale (fast_hot): the output common mode still drifts down from its operating point with the CMFB's time constant of about 23 us (start-up bench), and the window now ends 30 us earlier. The sample-to-sample differences moved by under 0.05 mV, so the spread that the output_cm row holds stayed where it was, and its mean came 0.2 mV nearer vcm. The zero-input ripple, a datasheet figure, is now taken over the first period, where it rose by up to 0.13 mV.

**The power-down switch moved a linearity point onto the divider's false solution.** In the fresh-clone CI run of commit 2fb5394, the first with the power-down devices, the linearity sweep at fast_hot solved the point with x at +6 mV and y at +10 mV with vcm at 15.5 kV, the false solution of the divider's xhigh_po bodies that the offset and test-mode decks met before; the bench refused it (common mode 15,514,000 mV from vcm), and the model bench, which reruns the same deck, gave a model error of 60% at fast_hot. The pfet that opens the divider's top in power-down adds a node between vdd and the upper body, and Newton's path from the deck's start changed with it. The deck now starts vcm at mid-supply (`.nodeset v(xdut.vcm)`), as the offset and test-mode decks do, and the sweep at fast_hot gives 0.091% nonlinearity and 0.108% for headroom_cold (`signoff sim signoff/detector.toml linearity --corner fast_hot`).

**The wake-up bench takes reltol 1e-3.** The wake-up bench runs 1.2 ms of the clocked channel, the longest transient in CI, and in the fresh-clone CI run of commit 2fb5394 its one run at slow_cold took 808 s, against 38 s for an offset sample. Its figure is the end of the last 10 us period whose average lies outside 1% of full scale from the settled value, so it moves only in whole periods. The deck with reltol 1e-3 (`signoff sim signoff/detector.toml wakeup --corner slow_cold`) gave the same wakeup_us (520) and wakeup_silicon_us (614.5) as the deck without it, a settled output 9 uV apart (0.99916 V), and period averages at most 62 uV apart, 0.006% of full scale. The first 205 us of both decks, run side by side on the same cells, took 126.5 and 80.5 processor-seconds.

**CI's processor time is 0.66 of commit 54ad0e0's, and 0.74 with power-down.** Three fresh-clone runs of .ci/run with an empty HOME were made one after the other on this machine, with nothing else running, and all three ended with both configurations in SIGNOFF PASS.

| run | what it holds | wall time | processor time | ratio | spec group | the run that ends it |
|---|---|---|---|---|---|---|
| commit b858bc6 | one-period windows in the offset and test-mode benches | 1427 s | 111.4 min | 0.66 | 889 s | the model bench's three runs, 405 to 412 s |
| commit 54ad0e0 | the baseline | 2028 s | 169.2 min | 1 | 1589 s | the start-up bench's three runs, 792 to 878 s |
| commit 622355b | power-down, its benches and the wake-up bench at reltol 1e-3 | 1660 s | 124.6 min | 0.74 | 1061 s | the wake-up bench's one run, 588 s, started at 470 s |

Added up per bench, the runs of commit 622355b took 40.0 minutes for the offset bench (90 runs), 18.5 for the model, 13.4 for start-up, 10.1 for test mode (30 runs), 9.8 for the wake-up, 9.1 for function and 5.9 for sine, and its faults took 8.6 minutes, 7.6 of them the model bench's rerun at tt for the three-tail-unit fault. The power-down current bench and its fault took 4 and 6 s. Commit 54ad0e0 has now taken 147.5, 169.8 and 169.2 processor-minutes in three fresh-clone runs on this machine (the second with other work beside it), so runs of one tree spread by about 13% here, and each ratio above compares runs made one after the other.

**Two rows missed at the crossings of commit 622355b.** switch_cmfb read 284 kohm at ff_hot_1v71 with the output swept to 1.50 V. In phase 1 the refresh capacitor is shorted and held by nothing else, so at 85 C its plates follow the output through the off switches' leakage, and the switches bench subtracts the resulting phase-1 conductance as if phase 1 held only the sense capacitor and the DC path. At tt_hot the linearity bench's full-scale operating point took the outputs to 2.25 kV, a false solution of the xhigh_po bodies that starting vcm at mid-supply does not avoid, and a `.nodeset` on the outputs as well did not avoid it either. The first is not mended and stands in signoff/pending. The second did not recur on commit 9f90e07, and the linearity deck now solves such a point again (see the note on the linearity bench's false solution). doc/crossings.md gives the figures.

## Sequencer verification

**vvp finished normally after a runtime error.** A `$display` of an unpacked array printed "ERROR: ... does not support argument type (vpiMemory)" and the simulation ran on to `$finish` with exit status 0. rtl/tb/sequencer.py therefore fails a run whose log holds an error or fatal line as well as one with a nonzero exit status.

**Icarus refused an array element as the target of `$value$plusargs`.** The frozen levels are read into a plain variable and then copied into the array.

**Resets in the middle of a period were undercounted.** The coverage counter and the reference model both waited on the falling edge of rst_n, and when the model ran first the counter saw its cycle already cleared, so 5 of 10 resets were counted. The model's own block now counts them before it clears the cycle.

## Sequencer flow

The sequencer goes through the kit's stock OpenROAD flow on sky130hd with `make flow` (benches/flow.py, the `flow` bench). The flow repairs and times two corners, ss at -40 C and 1.60 V and ff at -40 C and 1.95 V, both outside the 1.71 to 1.89 V supply range. The script then times 6_final.odb once for each corner with that corner's Liberty alone, the project's flow/constraint.sdc (5% derate early and late) and the flow's own extraction (6_final.spef, one set of RC rules for both corners). In `signoff sim signoff/detector.toml flow --corner tt` the route had no violations, the worst setup slack was 9.985 ns and the worst hold slack 0.137 ns, both at the fast corner (10.008 and 0.605 ns at the slow one). That run took 74 s of wall time and 145 s of CPU time on 8 cores, and the same script pinned to 2 cores took 81 s with the same results.

**The worst setup slack is the reset bound, not a clock path.** rst_n is released through reset_sync, so it has no hold check and a bound of 10 ns from the port instead (set_max_delay -ignore_clock_latency). The clocked paths have hundreds of nanoseconds to spare at 625 ns, and the bound's 9.985 ns of slack is what the setup figure shows.

**rst_n had no input delay.** check_setup warned of an input port without set_input_delay, because the reset had only its max-delay bound. rst_n now has an input delay of 0 against clk under that bound, and check_setup is clean at both corners.

**A clean route leaves an empty violation report.** The detailed router writes 5_route_drc.rpt with no lines when nothing is left, so an empty file cannot tell a clean route from a lost one. The script counts the report's entries and requires the flow's own count in 5_2_route.json to agree. The router's first pass on this design left four violations (two met1 shorts and two met3 spacing faults on clk at its pin), which the second pass cleared.

**Placement slowed tenfold on a busy machine.** With NUM_CORES at all 8 cores while other jobs ran, each global placement took 20 to 24 s instead of 1 to 3 s, and the whole flow 112 s of wall time and 374 s of CPU time. The layout was the same in every run (equal database hashes at every step). In a fresh-clone CI run on commit 427b6ec, where sign-off runs the flow beside its simulations, the two global placements ran at about 400% for 22 and 26 s, or 3 processor-minutes. The script now runs the flow on one thread (NUM_CORES = 1), as every ngspice run is.

## Model

**The split input include lost the reference current.** The input network was moved from benches/interface.inc into benches/sources.inc, so that the core's model decks could take it without the output loads, and the first split left the 1 uA reference behind. The model's noise deck then ran an unbiased channel and gave 1.4 uV against 962 uV at tt, without an ngspice error. The reference current now opens sources.inc, and the composed noise deck was compared line by line with that of the previous commit.

**A fast loadbias servo moved the loads at every toggle.** The core's model decks hold the summing nodes with sources, so the averager's input common-mode loop is missing and a servo sets loadbias. As a voltage source of 1e12 V/A on the common-mode current, it followed the charge of every output-matrix toggle, and the clocked deck gave an equalized factor of 0.9224 and 4 Mohm between the summing nodes. The servo now integrates the common-mode current onto the 13 pF of load gates with a crossover near 10 kHz, which gives 0.9247 and 17.2 Mohm (model_equalized.sp at tt, model bench).

**The switched core loads the summing nodes with 17 Mohm.** Holding the summing nodes 10 mV apart with the output matrix switching moves 0.58 nA at tt, so the core puts 16.4 to 17.2 Mohm between them at the three corners, where the offset budget assumed 1/(2 C_x f_so) of 40 Mohm or more from C_x of 30 fF. The extracted core nodes (cellp, celln) carry about 65 fF of wiring, 15.6 fF of it to the summing node of their own side. The OTA's offset therefore reaches the output 1.63 to 1.89 times over, not 1.25 times. The offset row is still met (0.57% of full scale at fast_hot in the CI run on commit 31a6c1c), and the model carries the factor as 1 + R_f/R_out.

**The effective gain fitted to a reversed test current read 2% high.** With the test current reversed half way, the fit of measure.effective_gain, which models the output's slope over each period as a straight line, gave 534 at tt where four settled periods at a constant current give 523. The model takes the effective gain from the settled periods, less the averager's own offsets at zero current.

**Per-point common modes were checked at the last point only.** The averager deck printed the common modes of its three operating points under one name each, and the log reader keeps the last value of a name. Each point now prints its own numbered names (cmdev_averager_out_1 to _3).

**A seed option after the models was ignored.** The header that signoff supplies sets `.option seed`, and ngspice keeps the first seed that it reads. The model's mismatch draws put `.option seed=N` ahead of the header, and `.param MC_MM_SWITCH=1` after it, where a later `.param` takes precedence.

**Mismatch draws landed on false operating points at the ends of the range.** In the records runs, one of the 30 averager draws at tt and 85 C, at slow_cold and 0 C and at fast_hot and -40 C took its operating point with vcm at 15 to 16 kV, a false solution of the xhigh_po bodies that gmin stepping walks into, and the bench stopped on its common-mode check. The same draws solve correctly with gmin stepping off (`option gminsteps=0`, source stepping alone). The model's operating-point decks now solve again that way wherever vcm lies more than 0.1 V from mid-supply, and the averager is no longer solved at zero current, where two of the three false solutions were found. Its offset is the mean of its outputs at plus and minus the test current.

**The loaded averager's gain check failed once the OTA was chopped.** The model bench stopped at tt with "the loaded averager's output still moves", because the gate chopper's current moves the loaded averager's output by about 1 mV from its phase-0 operating point with the time constant R_f C_f. The effective gain is now taken from the summing-node voltage and the currents into R_f, -(V_sum + R_f (I_test + I_gate))/V_sum, which needs no settled output (doc/model.md).