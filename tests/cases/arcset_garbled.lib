/* Made-up cells for the arc-set comparison; the second is cut inside a timing group */
library (arcset_garbled) {
    cell (good_cell) {
        pin (Q) {
            direction : output;
            timing () {
                related_pin : "A";
            }
        }
    }
    cell (ff_cell) {
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin (Q) {
            direction : output;
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge"
                cell_rise (scalar) { values ("0.1") ;
            }
        }
    }
    cell (last_cell) {
        pin (Q) {
            direction : output;
        }
    }
}
