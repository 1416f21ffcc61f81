/* dfxtp_1 data pin and clock-to-Q delays of samples/sky130_fd_sc_hd__dfxtp_1__tt_025C_1v80.lib (commit e7ddb2c) */
library ("isotau_hd_tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    lu_table_template ("isotau_delay_7x7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }

    cell ("sky130_fd_sc_hd__dfxtp_1") {
        pin ("D") {
            direction : "input";
            clock : "false";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.001828273333;
            rise_capacitance : 0.001828329444;
            fall_capacitance : 0.001828217222;
            max_transition : 1.5;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("isotau_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.2716648, 0.2788827, 0.2960072, 0.3383863, 0.4472279, 0.7295608, 1.46749", \
                        "0.2764927, 0.2837108, 0.3008351, 0.3432141, 0.4520532, 0.7343847, 1.472313", \
                        "0.2875622, 0.2947805, 0.311905, 0.3542824, 0.4631143, 0.7454407, 1.483366", \
                        "0.3128329, 0.3200533, 0.3371752, 0.3795496, 0.4883632, 0.7706748, 1.508592", \
                        "0.3584785, 0.3656982, 0.3828231, 0.4251899, 0.5339787, 0.8162759, 1.554188", \
                        "0.4211222, 0.4283466, 0.4454759, 0.4878341, 0.5966008, 0.8788928, 1.61681", \
                        "0.4939275, 0.5011643, 0.5183012, 0.5606453, 0.6693891, 0.9516859, 1.689621");
                }
                cell_fall ("isotau_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.2868827, 0.2921783, 0.3032794, 0.3258599, 0.3754788, 0.4987747, 0.8206599", \
                        "0.2916593, 0.2969562, 0.3080564, 0.3306377, 0.3802563, 0.5035519, 0.8254368", \
                        "0.3025415, 0.3078405, 0.318939, 0.3415216, 0.3911398, 0.5144344, 0.8363189", \
                        "0.3273161, 0.3326109, 0.3437084, 0.3662916, 0.4159104, 0.5392025, 0.8610864", \
                        "0.3716123, 0.376911, 0.3880111, 0.4105936, 0.4602104, 0.5834997, 0.9053812", \
                        "0.4316213, 0.436925, 0.4480214, 0.4706067, 0.5202238, 0.64351, 0.9653896", \
                        "0.4992195, 0.5045173, 0.5156197, 0.5382074, 0.5878273, 0.7111119, 1.032991");
                }
            }
        }
    }
}
