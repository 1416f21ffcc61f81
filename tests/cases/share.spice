* a gate node and a stack node joined by a pass transistor
.subckt share E VGND VNB VPB VPWR Y
M0 big E small VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M1 Y big VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M2 Y big VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
