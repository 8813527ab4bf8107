/* header comment
   spanning
   three lines */
library ("c") { /* trailing comment */
  a : 1 ; /* after attribute */
  /* before */ b : "x/y" ;
  // line comment
  c : 2 ;
  d : "has /* no comment */ inside";
}
