  cell ("test_inv_1") {
    area : 3.75;
    pin ("A") {
      direction : "input";
      capacitance : 0.0024;
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        cell_fall ("del_1_2_3") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.005, 0.05");
          values ("0.02, 0.04, 0.2", "0.3, 0.35, 0.5");
        }
        cell_rise ("del_1_2_3") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.005, 0.05");
          values ("0.03, 0.06, 0.3", "0.4, 0.45, 0.7");
        }
        fall_transition ("del_1_2_3") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.005, 0.05");
          values ("0.01, 0.04, 0.3", "0.2, 0.25, 0.5");
        }
        rise_transition ("del_1_2_3") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.005, 0.05");
          values ("0.02, 0.06, 0.4", "0.3, 0.35, 0.7");
        }
      }
    }
  }
