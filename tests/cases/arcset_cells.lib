/* Made-up cells for the arc-set comparison, not from any kit */
library (arcset_cells) {
    time_unit : "1ns";
    cell (ff_cell) {
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin (CLK) {
            direction : input;
            clock : true;
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
            }
        }
        pin (D) {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
            }
        }
        pin (Q) {
            direction : output;
            function : "IQ";
            internal_power () {
                related_pin : "D";
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                when : "D";
            }
        }
    }
    cell (latch_cell) {
        latch ("IQ", "IQ_N") {
            data_in : "D";
            enable : "!GATE_N";
        }
        pin (D) {
            direction : input;
            timing () {
                related_pin : "GATE_N";
                timing_type : "setup_rising";
            }
            timing () {
                related_pin : "GATE_N";
                timing_type : "hold_rising";
            }
        }
        pin (GATE_N) {
            direction : input;
            timing () {
                related_pin : "GATE_N";
                timing_type : "min_pulse_width";
            }
        }
        pin (Q) {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "D";
                timing_type : "combinational";
                timing_sense : "positive_unate";
            }
            timing () {
                related_pin : "GATE_N";
                timing_type : "falling_edge";
            }
        }
    }
    cell (gate_cell) {
        statetable ("CLK GATE", "M0") {
            table : "L L : - : L, L H : - : H, H - : - : N";
        }
        pin (GCLK) {
            direction : output;
            timing () {
                related_pin : "CLK";
                timing_type : "combinational";
            }
        }
    }
    cell (plain_cell) {
        pin (A, B) {
            direction : input;
        }
        pin (Y, Z) {
            direction : output;
            timing () {
                related_pin : "A B";
            }
        }
    }
    cell (two_groups_cell) {
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        latch ("IL", "IL_N") {
            data_in : "D";
            enable : "CLK";
        }
        pin (Q) {
            direction : output;
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
            }
        }
    }
    cell (silent_cell) {
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin (Q) {
            direction : output;
            function : "IQ";
        }
    }
    cell (unrelated_cell) {
        pin (Q) {
            direction : output;
            timing () {
                timing_type : "rising_edge";
            }
        }
    }
    cell (twice_cell) {
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
            next_state : "!D";
        }
        pin (Q) {
            direction : output;
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
            }
        }
    }
}
