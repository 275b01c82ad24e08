library (test_definitions) {
    cell ("test_nand2_1") {
        area : 3.75;
        pg_pin ("VGND") { pg_type : "primary_ground"; related_bias_pin : "VNB"; voltage_name : "VGND"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; related_bias_pin : "VPB"; voltage_name : "VPWR"; }
        pin ("A") { direction : "input"; related_ground_pin : "VGND"; related_power_pin : "VPWR"; }
        pin ("B") { direction : "input"; related_ground_pin : "VGND"; related_power_pin : "VPWR"; }
        pin ("Y") {
            direction : "output";
            function : "(!(A&B))";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_fall ("del_1_2_2") { index_1 ("0.01, 1.5"); index_2 ("0.0005, 0.05"); values ("0.02, 0.2", "0.3, 0.5"); }
                cell_rise ("del_1_2_2") { index_1 ("0.01, 1.5"); index_2 ("0.0005, 0.05"); values ("0.03, 0.3", "0.4, 0.7"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                cell_fall ("del_1_3_2") { index_1 ("0.01, 0.2, 1.5"); index_2 ("0.0005, 0.06"); values ("0.02, 0.2", "0.1, 0.3", "0.3, 0.5"); }
                cell_rise ("del_1_3_2") { index_1 ("0.01, 0.2, 1.5"); index_2 ("0.0005, 0.06"); values ("0.03, 0.3", "0.2, 0.4", "0.4, 0.7"); }
            }
        }
    }
    cell ("test_nand2_2") {
        area : 3.75;
        pg_pin ("VGND") { pg_type : "primary_ground"; related_bias_pin : "VNB"; voltage_name : "VGND"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; related_bias_pin : "VPB"; voltage_name : "VPWR"; }
        pin ("A") { direction : "input"; related_ground_pin : "VGND"; related_power_pin : "VPWR"; }
        pin ("B") { direction : "input"; related_ground_pin : "VGND"; related_power_pin : "VPWR"; }
        pin ("Y") {
            direction : "output";
            function : "(!(A&B))";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_fall ("del_1_2_2") { index_1 ("0.01, 1.5"); index_2 ("0.0005, 0.05"); values ("0.02, 0.2", "0.3, 0.5"); }
                cell_rise ("del_1_2_2") { index_1 ("0.01, 1.5"); index_2 ("0.0005, 0.06"); values ("0.03, 0.3", "0.4, 0.7"); }
            }
        }
    }
}
