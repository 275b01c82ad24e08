library (transition_max_load) {
  /* Output transitions of one arc; the last row is at the largest input slew, 1.5 ns */
  rise_transition (del_1_2_4) {
    index_1 ("0.01, 1.5");
    index_2 ("0.0005, 0.1, 0.5, 1.0");
    values ("0.01, 0.21, 0.95, 1.62", \
            "0.20, 0.60, 1.40, 1.80");
  }
  fall_transition (del_1_2_4) {
    index_1 ("0.01, 1.5");
    index_2 ("0.0005, 0.1, 0.5, 1.0");
    values ("0.01, 0.18, 0.82, 1.43", \
            "0.15, 0.50, 1.30, 1.70");
  }
}
