/* A quote after the library group */
library (knevra_case) {
  time_unit : "1ns";
} "
