library (test_definitions) {
    cell ("test_latch_1") {
        area : 12.5;
        pg_pin ("VGND") { pg_type : "primary_ground"; related_bias_pin : "VNB"; voltage_name : "VGND"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; related_bias_pin : "VPB"; voltage_name : "VPWR"; }
        ff ("IQ", "IQN") { clocked_on : "SAE"; next_state : "BL"; }
        pin ("BL") { direction : "input"; }
        pin ("BLB") { direction : "input"; }
        pin ("SAE") { direction : "input"; clock : "true"; }
        pin ("OUT") {
            direction : "output";
            function : "(IQ | !SAE)";
            timing () { related_pin : "SAE"; timing_type : "rising_edge"; }
        }
        pin ("OUTB") {
            direction : "output";
            function : "(IQN | !SAE)";
            timing () { related_pin : "SAE"; timing_type : "rising_edge"; }
        }
    }
    cell ("test_stored_1") {
        area : 12.5;
        ff ("IQ", "IQN") { clocked_on : "CLK"; next_state : "D"; }
        pin ("D") { direction : "input"; }
        pin ("CLK") { direction : "input"; clock : "true"; }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () { related_pin : "CLK"; timing_type : "rising_edge"; }
        }
    }
    cell ("test_unclocked_1") {
        area : 12.5;
        ff ("IQ", "IQN") { clocked_on : "CLK"; next_state : "D"; }
        pin ("D") { direction : "input"; }
        pin ("CLK") { direction : "input"; clock : "true"; }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () { related_pin : "D"; timing_type : "rising_edge"; }
        }
    }
    cell ("test_return_1") {
        area : 12.5;
        ff ("IQ", "IQN") { clocked_on : "SAE"; next_state : "BL"; }
        pin ("BL") { direction : "input"; }
        pin ("SAE") { direction : "input"; clock : "true"; }
        pin ("OUT") {
            direction : "output";
            function : "(IQ | !SAE)";
            timing () { related_pin : "SAE"; timing_type : "rising_edge"; }
            timing () { related_pin : "SAE"; timing_sense : "negative_unate"; timing_type : "combinational_rise"; }
        }
    }
    cell ("test_return_first_1") {
        area : 12.5;
        ff ("IQ", "IQN") { clocked_on : "SAE"; next_state : "BL"; }
        pin ("BL") { direction : "input"; }
        pin ("SAE") { direction : "input"; clock : "true"; }
        pin ("OUT") {
            direction : "output";
            function : "(IQ | !SAE)";
            timing () { related_pin : "SAE"; timing_sense : "negative_unate"; timing_type : "combinational_rise"; }
            timing () { related_pin : "SAE"; timing_type : "rising_edge"; }
        }
    }
    cell ("test_return_positive_1") {
        area : 12.5;
        ff ("IQ", "IQN") { clocked_on : "SAE"; next_state : "BL"; }
        pin ("BL") { direction : "input"; }
        pin ("SAE") { direction : "input"; clock : "true"; }
        pin ("OUT") {
            direction : "output";
            function : "(IQ | !SAE)";
            timing () { related_pin : "SAE"; timing_type : "rising_edge"; }
            timing () { related_pin : "SAE"; timing_sense : "positive_unate"; timing_type : "combinational_rise"; }
        }
    }
}
