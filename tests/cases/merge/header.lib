library (justa_corner_a) {
  time_unit : "1ns";
