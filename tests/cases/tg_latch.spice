* transmission-gate latch, transparent while E is high
.subckt tg_latch D E VGND VNB VPB VPWR Q
* enable inverter
M0 eb E VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M1 eb E VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* data inverter
M2 dn D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M3 dn D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* input transmission gate, on while E is high
M4 dn E m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M5 dn eb m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* forward and feedback inverters
M6 mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M7 mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M8 fb mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M9 fb mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* feedback transmission gate, on while E is low
M10 fb eb m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M11 fb E m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output
M12 Q m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M13 Q m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
