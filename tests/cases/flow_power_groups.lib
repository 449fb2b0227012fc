library (nokit_small) {
  leakage_power_unit : "1pW";
  time_unit : "1ps";
  cell (INVx1_NOKIT) {
    area : 0.04374;
    cell_leakage_power : 1234.5;
    leakage_power () { value : 1200.0; when : "A"; }
    leakage_power () {
      value : 1269.0;
      when : "!A";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      internal_power () {
        related_pin : "A";
        rise_power (power_template) {
          values ("0.1, 0.2");
        }
      }
      timing () {
        related_pin : "A";
        cell_rise (delay_template) {
          values ("10.0, 12.0");
        }
      }
    }
  }
}
