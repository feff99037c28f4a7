library (tiny) {
  capacitive_load_unit (1,pf);
  cell (flop) {
    cell_leakage_power : 100;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      capacitance : 0.002;
      internal_power () {
        when : "(D * RESET_B * Q)";
        rise_power (passive) {
          index_1 ("0.0, 0.2");
          values ( \
            "0.010, 0.030" \
          );
        }
      }
      internal_power () {
        when : "(!D * RESET_B * !Q)";
        rise_power (passive) {
          index_1 ("0.0, 0.2");
          values ( \
            "0.020, 0.040" \
          );
        }
      }
      internal_power () {
        when : "(D * RESET_B * !Q)";
        rise_power (passive) {
          index_1 ("0.0, 0.2");
          values ( \
            "0.500, 0.500" \
          );
        }
      }
      internal_power () {
        rise_power (passive) {
          index_1 ("0.0, 0.2");
          values ( \
            "0.900, 0.900" \
          );
        }
        fall_power (passive) {
          index_1 ("0.0, 0.2");
          values ( \
            "0.004, 0.008" \
          );
        }
      }
    }
  }
  cell (gate) {
    cell_leakage_power : 200;
    clock_gating_integrated_cell : "latch_posedge";
    pin (CLK) {
      clock : true;
      direction : "input";
      capacitance : 0.001;
      internal_power () {
        rise_power (passive) {
          index_1 ("0.0, 0.2");
          values ( \
            "0.006, 0.006" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.002" \
          );
        }
      }
    }
  }
  cell (nand) {
    cell_leakage_power : 50;
  }
}
