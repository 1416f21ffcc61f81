* reader cases: continuations, comments, case, suffixes

.SUBCKT first_cell CLK IN VGND VNB VPB VPWR OUT
* a comment line between devices
X0 mid# CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 mid# CLK VGND VNB sky130_fd_pr__nfet_01v8
+ w=650000u
+ l=150000u $ both parameters on continuation lines
X2 OUT mid# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w = 0.42 l = 0.15 ; spaced equals
X3 OUT mid# VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 mult=1
Cw0 OUT VGND 1.946e-17
Cw1 IN mid# 2.5f
R1 IN mid# 1.5k
X4 IN OUT some_other_subcircuit
.ENDS first_cell

.subckt second_cell A Y VPWR VGND
+ VPB VNB
M1 Y A VPWR VPB pshort_pfet w=1 l=0.15
M2 Y A VGND VNB nshort_nfet w=1meg l=2mil
.ends
