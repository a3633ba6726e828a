library ("sky130_fd_sc_hd__ss_n40C_1v60") {
    define(def_sim_opt,library,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "ss_n40C_1v60";
    operating_conditions ("ss_n40C_1v60") {
        voltage : 1.6000000000;
        process : 1.0000000000;
        temperature : -40.000000000;
        tree_type : "balanced_tree";
    }
    operating_conditions ("spare") {
        voltage : 1.7000000000;
        process : 1.0000000000;
        temperature : 0.0000000000;
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPWR", 1.6000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : -40.000000000;
    nom_voltage : 1.6000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 0.5000000000;
    slew_lower_threshold_pct_fall : 10.000000000;
    slew_lower_threshold_pct_rise : 10.000000000;
    slew_upper_threshold_pct_fall :  90.00000000;
    slew_upper_threshold_pct_rise :  90.00000000;

    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20;
        pin ("CLK") {
            direction : "input";
            clock : "true";
