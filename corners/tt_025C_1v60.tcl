name tt_025C_1v60
section tt
vdd 1.60
temp 25
liberty {}
unlike_kit {the kit ships no tt library at 1.60 V}
header_from tt_025C_1v80
