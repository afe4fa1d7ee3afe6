library (tiny) {
  leakage_power_unit : "1nW";
  nom_voltage : 1.95;
  cell ("tiny_nand") {
    cell_leakage_power : 4.0;
    leakage_power () { value : 1.0; when : "!A&!B"; }
    leakage_power () { value : 2.0; when : "!A&B"; }
    leakage_power () { value : 3.0; when : "A&!B"; }
    leakage_power () { value : 16.0; when : "A&B"; }
    pin ("A") { direction : input; }
    pin ("B") { direction : input; }
    pin ("Y") { direction : output; function : "!(A&B)"; }
  }
  cell ("tiny_dff") {
    cell_leakage_power : 27.0;
    leakage_power () { value : 20.0; when : "!CLK&D&!Q"; }
    leakage_power () { value : 30.0; when : "!CLK&!D&(Q|!Q)"; }
    leakage_power () { value : 25.0; when : "CLK"; }
    pin ("CLK") { direction : input; }
    pin ("D") { direction : input; }
    pin ("Q") { direction : output; }
  }
  cell ("tiny_decap") {
    cell_leakage_power : 0.5;
  }
  cell ("tiny_partial") {
    leakage_power () { value : 7.0; when : "A"; }
    leakage_power () { value : 5.0; }
    pin ("A") { direction : input; }
  }
  cell ("broken_cell") {
    pin ("A") { direction : input; }
  }
}
