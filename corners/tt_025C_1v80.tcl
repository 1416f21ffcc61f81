name tt_025C_1v80
section tt
vdd 1.80
temp 25
liberty sky130_fd_sc_hd__tt_025C_1v80
unlike_kit {}
