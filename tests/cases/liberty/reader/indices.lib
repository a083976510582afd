/* Tables whose first index repeats a value, whose second index falls, and
   whose indices rise by a little */
library (knevra_case) {
  cell_rise (delay_2x2) {
    index_1 ("0.0186, 0.0186");
    index_2 ("0.001, 0.0234");
    values ("0.1, 0.2", "0.3, 0.4");
  }
  cell_fall (delay_2x2) {
    index_1 ("0.0186, 0.0966");
    index_2 ("0.0234, 0.001");
    values ("0.1, 0.2", "0.3, 0.4");
  }
  rise_transition (delay_2x2) {
    index_1 ("0.0186, 0.0186001");
    index_2 ("0.001, 0.0010001");
    values ("0.1, 0.2", "0.3, 0.4");
  }
}
