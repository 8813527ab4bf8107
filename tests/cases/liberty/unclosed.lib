library (open) {
  a : 1;
  cell (x) {
    area : 5.0;
