* a resistor, a capacitor and a diode
.subckt nokit_res r0 r1 mult=1
Rnokit_res r0 r1 r = {1000*mult}
.ends
.subckt nokit_cap c0 c1
Cnokit_cap c0 c1 1f
.ends
.subckt nokit_diode a c
Dnokit_diode a c nokit_diode_model area = {1}
.ends
.model nokit_diode_model d
+ level = 3
