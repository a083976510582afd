/* Statetables with the nodes' names list left out, and with a third list */
library (knevra_case) {
  cell (knv_one_list) {
    statetable ("A B C") {
      table : "L L L : - : L";
    }
  }
  cell (knv_three_lists) {
    statetable ("A B C", "IQ", "IQN") {
      table : "L L L : - : L";
    }
  }
}
