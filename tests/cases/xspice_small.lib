/* Input pin capacitance in pF, cut down from a Liberty file */
library (small) {
  capacitive_load_unit (1,pf);
  cell (kit_nor2b) {
    pin (A) {
      direction : "input";
      capacitance : 0.002;
      rise_capacitance : 0.0021;
    }
    pin (B_N) {
      direction : "input";
      capacitance : 0.0015;
    }
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise (table) {
          values ( \
            "0.1, 0.2", \
            "0.3, 0.4" \
          );
        }
      }
    }
  }
  cell (kit_dfrbp) {
    pin (CLK) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.001;
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.005;
    }
    pin (Q) {
      direction : "output";
    }
  }
  cell (kit_tiehi) {
    pin (L_HI) {
      direction : "output";
    }
  }
}
