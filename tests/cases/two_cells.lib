/* Made-up test numbers, not from any kit */
library (two_cells) {
    define (probe_attribute, cell, float);
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    /* a comment
       over two lines */
    nom_voltage : 1.8;
    lu_table_template (delay_2x2) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell (first_cell) {
        area : 1.5;
        probe_attribute : 2.5;
        pin (A) {
            direction : input;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                cell_rise (delay_2x2) {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.01, 0.02");
                    values ("1.0, 2.0", \
                            "3.0, 4.0");
                }
            }
        }
    }
    cell ("second_cell") {
        area : 3.25
        pin (B) { direction : input; }
    }
}
