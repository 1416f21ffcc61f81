name ss_100C_1v60
section ss
vdd 1.60
temp 100
liberty sky130_fd_sc_hd__ss_100C_1v60
unlike_kit {}
