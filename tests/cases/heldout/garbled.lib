/* Test input of tests/test_heldout.py: a library cut off inside a table, which must not parse */
library ("palsub_lpflow__tt_025C_0v60__n3") {
  cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
    pin ("X") {
      timing () {
        cell_rise ("del_1_7_7") {
          index_1 ("0.2, 0.5634538, 1.587401
