/* A comment string without its closing quote */
library (knevra_case) {
  comment : "knevra NCL cells;
  time_unit : 1ns;
}
