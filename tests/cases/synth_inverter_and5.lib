library ("synth_inverter_and5") {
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
    cell ("test_and5_1") {
        area : 10.0;
        pin ("S0") {
            direction : "input";
            capacitance : 0.0023;
        }
        pin ("S1") {
            direction : "input";
            capacitance : 0.0023;
        }
        pin ("S2") {
            direction : "input";
            capacitance : 0.0023;
        }
        pin ("S3") {
            direction : "input";
            capacitance : 0.0023;
        }
        pin ("S4") {
            direction : "input";
            capacitance : 0.0023;
        }
        pin ("WL") {
            direction : "output";
            function : "(S0&S1&S2&S3&S4)";
            max_capacitance : 0.1;
            timing () {
                related_pin : "S0";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("table_2x2") {
                    values ("0.080, 0.220", \
                            "0.140, 0.300");
                }
                cell_fall ("table_2x2") {
                    values ("0.060, 0.180", \
                            "0.120, 0.240");
                }
                rise_transition ("table_2x2") {
                    values ("0.060, 0.320", \
                            "0.100, 0.340");
                }
                fall_transition ("table_2x2") {
                    values ("0.040, 0.240", \
                            "0.080, 0.260");
                }
            }
            timing () {
                related_pin : "S1";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("table_2x2") {
                    values ("0.080, 0.220", \
                            "0.140, 0.300");
                }
                cell_fall ("table_2x2") {
                    values ("0.060, 0.180", \
                            "0.120, 0.240");
                }
                rise_transition ("table_2x2") {
                    values ("0.060, 0.320", \
                            "0.100, 0.340");
                }
                fall_transition ("table_2x2") {
                    values ("0.040, 0.240", \
                            "0.080, 0.260");
                }
            }
            timing () {
                related_pin : "S2";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("table_2x2") {
                    values ("0.080, 0.220", \
                            "0.140, 0.300");
                }
                cell_fall ("table_2x2") {
                    values ("0.060, 0.180", \
                            "0.120, 0.240");
                }
                rise_transition ("table_2x2") {
                    values ("0.060, 0.320", \
                            "0.100, 0.340");
                }
                fall_transition ("table_2x2") {
                    values ("0.040, 0.240", \
                            "0.080, 0.260");
                }
            }
            timing () {
                related_pin : "S3";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("table_2x2") {
                    values ("0.080, 0.220", \
                            "0.140, 0.300");
                }
                cell_fall ("table_2x2") {
                    values ("0.060, 0.180", \
                            "0.120, 0.240");
                }
                rise_transition ("table_2x2") {
                    values ("0.060, 0.320", \
                            "0.100, 0.340");
                }
                fall_transition ("table_2x2") {
                    values ("0.040, 0.240", \
                            "0.080, 0.260");
                }
            }
            timing () {
                related_pin : "S4";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("table_2x2") {
                    values ("0.080, 0.220", \
                            "0.140, 0.300");
                }
                cell_fall ("table_2x2") {
                    values ("0.060, 0.180", \
                            "0.120, 0.240");
                }
                rise_transition ("table_2x2") {
                    values ("0.060, 0.320", \
                            "0.100, 0.340");
                }
                fall_transition ("table_2x2") {
                    values ("0.040, 0.240", \
                            "0.080, 0.260");
                }
            }
        }
    }
}
