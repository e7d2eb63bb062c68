/* Small library for the held-out gate tests: one inverter, constant 2 by 2 energy tables */
library ("small_tt") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0, "pf");
    default_max_transition : 1.5;
    default_operating_conditions : "tt";
    operating_conditions ("tt") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
        tree_type : "balanced_tree";
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.01, 1.5");
        index_2("0.0, 0.5, 1.0");
        driver_waveform_name : "ramp";
        values("0.0, 0.005, 0.01", \
            "0.0, 0.75, 1.5");
    }
    voltage_map("VPWR", 1.8);
    voltage_map("VGND", 0.0);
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

    power_lut_template ("energy_2x2") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 1.0");
        index_2 ("0.001, 0.1");
    }
    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 1.0");
        index_2 ("0.001, 0.1");
    }

    cell ("small_inv") {
        area : 1.0;
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.05, 0.5", "0.25, 0.7");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.04, 0.45", "0.2, 0.6");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.02, 0.6", "0.1, 0.65");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.015, 0.5", "0.09, 0.55");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.1, 0.1", "0.1, 0.1");
                }
                fall_power ("energy_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.01, 0.01", "0.01, 0.01");
                }
            }
        }
    }
}
