library ("sky130_fd_sc_hd__ff_n40C_1v95") {
    delay_model : "table_lookup";
    nom_process : 1.0000000000;
    nom_temperature : -40.000000000;
    nom_voltage : 1.9500000000;
    voltage_map ("VPWR", 1.9500000000);
    voltage_map ("VGND", 0.0000000000);
}
