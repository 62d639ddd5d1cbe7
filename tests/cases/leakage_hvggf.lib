library (gridtmrgen_hv33_tt) {
  leakage_power_unit : "1nW";
  cell ("hvggf_x1") {
    leakage_power () {
      when : "!A";
      value : 0.000909;
    }
    leakage_power () {
      when : "A";
      value : 0.001102;
    }
  }
}
