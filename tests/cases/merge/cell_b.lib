  cell (cell_b) {
    area : 2;
  }
