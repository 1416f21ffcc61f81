* NAND ring that oscillates while EN is high
.subckt ring EN VGND VNB VPB VPWR Y
M0 n1 EN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M1 n1 n3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M2 n1 EN k VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M3 k n3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M4 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M5 n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M6 n3 n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M7 n3 n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M8 Y n3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M9 Y n3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
