  cell (cell_a) {
    area : 1;
  }
