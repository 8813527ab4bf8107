library (loose) {
  a : 1
  b : "two"
  technology (cmos)
  c : A & B ;
  group_x (g) {
    d : 4 }
}
