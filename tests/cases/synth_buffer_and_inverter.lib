library ("synth_buffer_and_inverter") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    lu_table_template ("table_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.05, 0.5");
        index_2 ("0.002, 0.02");
    }
    cell ("test_inv_1") {
        area : 3.75;
        pin ("A") {
            direction : "input";
            capacitance : 0.0023;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("table_2x2") {
                    values ("0.040, 0.110", \
                            "0.070, 0.150");
                }
                cell_fall ("table_2x2") {
                    values ("0.030, 0.090", \
                            "0.060, 0.120");
                }
                rise_transition ("table_2x2") {
                    values ("0.030, 0.160", \
                            "0.050, 0.170");
                }
                fall_transition ("table_2x2") {
                    values ("0.020, 0.120", \
                            "0.040, 0.130");
                }
            }
        }
    }
    cell ("test_buf_1") {
        area : 3.75;
        pin ("A") {
            direction : "input";
            capacitance : 0.0023;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.1;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("table_2x2") {
                    values ("0.064, 0.176", \
                            "0.112, 0.240");
                }
                cell_fall ("table_2x2") {
                    values ("0.048, 0.144", \
                            "0.096, 0.192");
                }
                rise_transition ("table_2x2") {
                    values ("0.048, 0.256", \
                            "0.080, 0.272");
                }
                fall_transition ("table_2x2") {
                    values ("0.032, 0.192", \
                            "0.064, 0.208");
                }
            }
        }
    }
}
