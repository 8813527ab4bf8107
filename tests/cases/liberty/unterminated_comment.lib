library (uc) {
  a : 1;
  /* never closed
  b : 2;
}
