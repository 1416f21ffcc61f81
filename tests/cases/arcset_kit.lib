/* Made-up cells for the kit-wide arc-set comparison, not from any kit */
library (arcset_kit) {
    time_unit : "1ns";
    cell (kit_dff) {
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
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
            }
        }
    }
    cell (kit_dff_odd) {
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
            timing () {
                related_pin : "CLK";
                timing_type : "min_period";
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
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
            }
        }
    }
    cell (kit_shifter) {
        pin (A) {
            direction : input;
        }
        pin (X) {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
            }
        }
    }
    cell (kit_nand) {
        pin (A) {
            direction : input;
        }
        pin (B) {
            direction : input;
        }
        pin (Y) {
            direction : output;
            function : "!(A&B)";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
            }
            timing () {
                related_pin : "B";
                timing_type : "combinational";
            }
        }
    }
    cell (kit_dlrtp) {
        latch ("IQ", "IQ_N") {
            enable : "E";
            data_in : "D";
            clear : "!R_B";
        }
        pin (D) {
            direction : input;
            timing () {
                related_pin : "E";
                timing_type : "setup_falling";
            }
            timing () {
                related_pin : "E";
                timing_type : "hold_falling";
            }
        }
        pin (E) {
            direction : input;
            timing () {
                related_pin : "E";
                timing_type : "min_pulse_width";
            }
        }
        pin (R_B) {
            direction : input;
            timing () {
                related_pin : "R_B";
                timing_type : "min_pulse_width";
            }
        }
        pin (Q) {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "D";
                timing_type : "combinational";
            }
            timing () {
                related_pin : "E";
                timing_type : "rising_edge";
            }
            timing () {
                related_pin : "R_B";
                timing_type : "clear";
            }
        }
    }
    cell (kit_ghost) {
        latch ("IQ", "IQ_N") {
            enable : "!GATE_N";
            data_in : "A";
        }
        pin (A) {
            direction : input;
        }
        pin (Y) {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
            }
        }
    }
    cell (kit_absent) {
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
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
            }
        }
    }
}
