name ff_n40C_1v95
section ff
vdd 1.95
temp -40
liberty sky130_fd_sc_hd__ff_n40C_1v95
unlike_kit {}
