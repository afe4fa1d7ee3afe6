library (tiny) {
  leakage_power_unit : "1nW";
  cell ("tiny_dff") {
    leakage_power () { value : 20.0; when : "D"; }
    leakage_power () { value : 30.0; when : "!D"; }
    pin ("Q") {
      timing () {
        related_pin : "CLK";
        cell_rise ("del_2_2") {
          index_1("0.1, 0.3");
          index_2("0.001, 0.011");
          values("0.20, 0.30", \
                 "0.40, 0.50");
        }
        cell_fall ("del_2_2") {
          index_1("0.1, 0.3");
          index_2("0.001, 0.011");
          values("0.10, 0.20", \
                 "0.30, 0.40");
        }
      }
    }
  }
  cell ("tiny_inv") {
    cell_leakage_power : 4.5;
  }
  cell ("broken_dff") {
    pin ("Q") {
      timing () {
        related_pin : "CLK";
        cell_rise ("del_2_2") {
          index_1("0.1, 0.3");
          index_2("0.001, 0.011");
          values("0.20, 0.30");
        }
      }
    }
  }
}
