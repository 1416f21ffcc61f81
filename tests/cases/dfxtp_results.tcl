run {tests/cases/dfxtp_results.tcl, made-up test numbers}
cell sky130_fd_sc_hd__dfxtp_1
area 20.0192
corner {name tt_025C_1v80 section tt vdd 1.80 temp 25 liberty sky130_fd_sc_hd__tt_025C_1v80 unlike_kit {}}
pg_pins {
    VGND {pg_type primary_ground}
    VNB {pg_type pwell}
    VPB {pg_type nwell}
    VPWR {pg_type primary_power}
}
group {type ff names {IQ IQ_N} clocked_on CLK next_state D}
pins {
    CLK {direction input clock true capacitance 0.0021 rise_capacitance 0.0022 fall_capacitance 0.0020
         related_power_pin VPWR related_ground_pin VGND max_transition 1.5}
    D {direction input capacitance 0.0018 rise_capacitance 0.0019 fall_capacitance 0.0017
       related_power_pin VPWR related_ground_pin VGND max_transition 1.5}
    Q {direction output function IQ related_power_pin VPWR related_ground_pin VGND
       max_capacitance 0.1 max_transition 1.5}
}
timing {
    {pin Q related_pin CLK timing_type rising_edge timing_sense non_unate tables {
        cell_rise {index_1 {0.01 0.1 1.0} index_2 {0.001 0.01 0.1}
                   values {{0.301 0.352 0.803} {0.314 0.366 0.818} {0.402 0.455 0.911}}}
        rise_transition {index_1 {0.01 0.1 1.0} index_2 {0.001 0.01 0.1}
                   values {{0.031 0.082 0.611} {0.033 0.084 0.613} {0.045 0.096 0.625}}}
        cell_fall {index_1 {0.01 0.1 1.0} index_2 {0.001 0.01 0.1}
                   values {{0.281 0.312 0.553} {0.294 0.325 0.566} {0.383 0.414 0.657}}}
        fall_transition {index_1 {0.01 0.1 1.0} index_2 {0.001 0.01 0.1}
                   values {{0.021 0.052 0.391} {0.023 0.054 0.393} {0.035 0.066 0.405}}}}}
    {pin D related_pin CLK timing_type setup_rising
     attributes {metastability_tau_rise 4.41e-11 metastability_tau_fall 4.52e-11
                 metastability_window_rise 2.4e-10 metastability_window_fall 2.6e-10}
     tables {
        rise_constraint {index_1 {0.01 0.5} index_2 {0.01 0.5 1.5}
                         values {{0.051 0.161 0.241} {0.071 0.181 0.261}}}
        fall_constraint {index_1 {0.01 0.5} index_2 {0.01 0.5 1.5}
                         values {{0.101 0.311 0.621} {0.121 0.331 0.641}}}}}
    {pin D related_pin CLK timing_type hold_rising tables {
        rise_constraint {index_1 {0.01 0.5} index_2 {0.01 0.5 1.5}
                         values {{-0.031 -0.131 -0.181} {-0.011 -0.111 -0.161}}}
        fall_constraint {index_1 {0.01 0.5} index_2 {0.01 0.5 1.5}
                         values {{-0.041 -0.251 -0.511} {-0.021 -0.231 -0.491}}}}}
    {pin CLK related_pin CLK timing_type min_pulse_width related_output_pin Q tables {
        rise_constraint {index_1 {0.01 0.5 1.5} values {0.171 0.201 0.291}}
        fall_constraint {index_1 {0.01 0.5 1.5} values {0.211 0.241 0.331}}}}
}
leakage {
    {when {CLK&D&!Q} value 0.0091}
    {when {!CLK&!D&!Q} value 0.0081}
    {when {CLK&!D&Q} value 0.0085}
    {when {!CLK&D&Q} value 0.0082}
}
cell_leakage_power 0.008475
