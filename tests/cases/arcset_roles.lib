/* Made-up cells whose state variables differ in name or role from discovery's, not from any kit */
library (arcset_roles) {
    time_unit : "1ns";
    cell (roles_ff) {
        ff ("IQ", "IQN") {
            clocked_on : "CLK";
            next_state : "D";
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
    cell (roles_edff) {
        ff ("IQ", "IQN") {
            clocked_on : "CLK";
            next_state : "(D&DE) | (IQ&!DE)";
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
    cell (roles_edff_complement) {
        ff ("IQ", "IQN") {
            clocked_on : "CLK";
            next_state : "(D&DE) | (!IQN&!DE)";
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
    cell (roles_edff_next) {
        ff ("IQ", "IQN") {
            clocked_on : "CLK";
            next_state : "D&DE";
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
    cell (roles_edff_swapped) {
        ff ("IQN", "IQ") {
            clocked_on : "CLK";
            next_state : "(D&DE) | (IQN&!DE)";
        }
        pin (Q) {
            direction : output;
            function : "IQN";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
            }
        }
    }
    cell (roles_edff_swapped_complement) {
        ff ("IQN", "IQ") {
            clocked_on : "CLK";
            next_state : "(D&DE) | (IQ&!DE)";
        }
        pin (Q) {
            direction : output;
            function : "IQN";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
            }
        }
    }
    cell (roles_latch) {
        latch ("IQ", "IQN") {
            data_in : "D";
            enable : "!GATE_N";
        }
        pin (Q) {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "GATE_N";
                timing_type : "falling_edge";
            }
        }
    }
    cell (roles_latch_data) {
        latch ("IQ", "IQN") {
            data_in : "!D";
            enable : "!GATE_N";
        }
        pin (Q) {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "GATE_N";
                timing_type : "falling_edge";
            }
        }
    }
    cell (roles_latch_swapped) {
        latch ("IQN", "IQ") {
            data_in : "D";
            enable : "!GATE_N";
        }
        pin (Q) {
            direction : output;
            function : "IQN";
            timing () {
                related_pin : "GATE_N";
                timing_type : "falling_edge";
            }
        }
    }
    cell (roles_scan_before) {
        test_cell () {
            ff ("IQ", "IQN") {
                clocked_on : "CLK";
                next_state : "D";
            }
            pin (D) {
                direction : input;
            }
            pin (Q) {
                direction : output;
                function : "IQ";
                signal_type : "test_scan_out";
                timing () {
                    related_pin : "CLK";
                    timing_type : "falling_edge";
                }
            }
            pin (SCD) {
                direction : input;
                signal_type : "test_scan_in";
            }
            pin (SCE) {
                direction : input;
                signal_type : "test_scan_enable";
            }
        }
        ff ("IQ", "IQN") {
            clocked_on : "CLK";
            next_state : "(D&!SCE) | (SCD&SCE)";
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
    cell (roles_scan_after) {
        ff ("IQ", "IQN") {
            clocked_on : "CLK";
            next_state : "(D&!SCE) | (SCD&SCE)";
        }
        test_cell () {
            ff ("IQ", "IQN") {
                clocked_on : "CLK";
                next_state : "D";
            }
            pin (D) {
                direction : input;
            }
            pin (Q) {
                direction : output;
                function : "IQ";
                signal_type : "test_scan_out";
                timing () {
                    related_pin : "CLK";
                    timing_type : "falling_edge";
                }
            }
            pin (SCD) {
                direction : input;
                signal_type : "test_scan_in";
            }
            pin (SCE) {
                direction : input;
                signal_type : "test_scan_enable";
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
    cell (roles_scan_test_cell_only) {
        test_cell () {
            ff ("IQ", "IQN") {
                clocked_on : "CLK";
                next_state : "D";
            }
            pin (D) {
                direction : input;
            }
            pin (Q) {
                direction : output;
                function : "IQ";
                signal_type : "test_scan_out";
                timing () {
                    related_pin : "CLK";
                    timing_type : "falling_edge";
                }
            }
            pin (SCD) {
                direction : input;
                signal_type : "test_scan_in";
            }
            pin (SCE) {
                direction : input;
                signal_type : "test_scan_enable";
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
    cell (roles_one_variable) {
        ff ("IQ") {
            clocked_on : "CLK";
            next_state : "D";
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
    cell (roles_same_variable) {
        ff ("IQ", "IQ") {
            clocked_on : "CLK";
            next_state : "D";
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
    cell (roles_spaced_variable) {
        ff ("IQ IQN") {
            clocked_on : "CLK";
            next_state : "D";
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
    cell (roles_open_function) {
        ff ("IQ", "IQN") {
            clocked_on : "CLK";
            next_state : "(D&DE) | (IQ&!DE";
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
