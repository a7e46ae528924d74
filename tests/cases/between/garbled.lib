library ("garbled") {
  cell ("sky130_fd_sc_hd__lpflow_inputisolatch_1") {
    pin ("D") {
      direction : "input";
      timing () {
        related_pin : "SLEEP_B";
        timing_type : "setup_falling";
        rise_constraint ("vio_3_3_1") {
          index_1 ("1, 2, 3");
          index_2 ("1, 2, 3");
          values ("1, 2", \
                  "4, 5", \
                  "7, 8");
        }
      }
    }
  }
}
