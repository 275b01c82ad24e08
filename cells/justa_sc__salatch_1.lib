/* Pins, function and arcs of justa_sc__salatch_1. The tables are characterised by justa.
   Both outputs are high while SAE is low; SAE rising samples the read, and the output of the lower bitline falls.
   It rises again when SAE falls, which the combinational_rise groups time. */
library (justa_sc_definitions) {
    cell ("justa_sc__salatch_1") {
        /* 10 sites of the hd row (0.46 um by 2.72 um); the cell is not drawn */
        area : 12.512;
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        ff ("IQ", "IQN") {
            clocked_on : "SAE";
            next_state : "BL";
        }
        pin ("BL") { direction : "input"; related_ground_pin : "VGND"; related_power_pin : "VPWR"; }
        pin ("BLB") { direction : "input"; related_ground_pin : "VGND"; related_power_pin : "VPWR"; }
        pin ("SAE") { direction : "input"; clock : "true"; related_ground_pin : "VGND"; related_power_pin : "VPWR"; }
        pin ("OUT") {
            direction : "output";
            function : "(IQ | !SAE)";
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () { related_pin : "SAE"; timing_type : "rising_edge"; }
            timing () { related_pin : "SAE"; timing_sense : "negative_unate"; timing_type : "combinational_rise"; }
        }
        pin ("OUTB") {
            direction : "output";
            function : "(IQN | !SAE)";
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () { related_pin : "SAE"; timing_type : "rising_edge"; }
            timing () { related_pin : "SAE"; timing_sense : "negative_unate"; timing_type : "combinational_rise"; }
        }
    }
}
