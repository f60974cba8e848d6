library ("power_standin") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0, "pf");
    default_operating_conditions : "typical";
    operating_conditions ("typical") {
        process : 1.0;
        temperature : 25.0;
        voltage : 1.8;
        tree_type : "balanced_tree";
    }
    power_lut_template ("power_inputs_2") {
        variable_1 : "input_transition_time";
        index_1("1, 2");
    }
    power_lut_template ("power_outputs_2x2") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    voltage_map("VGND", 0.0);
    voltage_map("VPWR", 1.8);
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;

    /* A made-up flop with round figures for hand calculation. */
    cell ("aglet_tspcff_1") {
        leakage_power () {
            value : 4.0;
            when : "CLK";
        }
        leakage_power () {
            value : 8.0;
            when : "!CLK";
        }
        area : 10.0;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            capacitance : 0.002;
            rise_capacitance : 0.002;
            fall_capacitance : 0.0018;
            clock : "true";
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                rise_power ("power_inputs_2") {
                    index_1("0.01, 0.05");
                    values("0.010, 0.014");
                }
                fall_power ("power_inputs_2") {
                    index_1("0.01, 0.05");
                    values("0.020, 0.024");
                }
            }
        }
        pin ("D") {
            capacitance : 0.001;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!CLK";
                rise_power ("power_inputs_2") {
                    index_1("0.01, 0.05");
                    values("0.001, 0.001");
                }
                fall_power ("power_inputs_2") {
                    index_1("0.01, 0.05");
                    values("0.003, 0.003");
                }
            }
            internal_power () {
                when : "CLK";
                rise_power ("power_inputs_2") {
                    index_1("0.01, 0.05");
                    values("0.004, 0.004");
                }
                fall_power ("power_inputs_2") {
                    index_1("0.01, 0.05");
                    values("0.008, 0.008");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint (scalar) {
                    values("0.05");
                }
                fall_constraint (scalar) {
                    values("0.05");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.05;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_outputs_2x2") {
                    index_1("0.01, 0.05");
                    index_2("0.001, 0.005");
                    values("0.030, 0.038", "0.030, 0.038");
                }
                fall_power ("power_outputs_2x2") {
                    index_1("0.01, 0.05");
                    index_2("0.001, 0.005");
                    values("0.010, 0.008", "0.010, 0.008");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise (scalar) {
                    values("0.1");
                }
                cell_fall (scalar) {
                    values("0.1");
                }
                rise_transition (scalar) {
                    values("0.05");
                }
                fall_transition (scalar) {
                    values("0.05");
                }
            }
        }
    }
}
