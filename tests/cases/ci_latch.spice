* clocked-inverter latch, transparent while E is high
.subckt ci_latch D E VGND VNB VPB VPWR Q
* enable inverter
M0 eb E VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M1 eb E VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* input clocked inverter, drives m while E is high
M2 x D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M3 m eb x VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M4 m E y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M5 y D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* forward inverter
M6 mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M7 mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* feedback clocked inverter, drives m while E is low
M8 u mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M9 m E u VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M10 m eb v VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M11 v mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* output
M12 Q m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M13 Q m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
