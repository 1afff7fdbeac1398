library (cells) {
  cell (flop) {
    pin (Q) {
      direction : "output";
      internal_power () {
        related_pin : "CLK";
        rise_power (scalar) {
          values ("1.0");
        }
      }
    }
    pin (CLK) {
      direction : "input";
      internal_power () {
        when : "D";
        rise_power (scalar) {
          values ("0.01");
        }
      }
      internal_power () {
        when : "!D * Q";
        rise_power (scalar) {
          values ("0.02");
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.03");
        }
      }
    }
    pin (D) {
      direction : "input";
      internal_power () {
        rise_power (scalar) {
          values ("0.04");
        }
      }
    }
  }
}
