/* A cell after the library group has closed */
library (knevra_case) {
  time_unit : "1ns";
}
cell (knv_th23_1) {
  area : 1;
}
