* transmission-gate latch, transparent while GN is low, inverted output
.subckt low_latch D GN VGND VNB VPB VPWR QN
* enable inverter
M0 g GN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M1 g GN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* data inverter
M2 dn D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M3 dn D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* input transmission gate, on while GN is low
M4 dn g m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M5 dn GN m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* forward and feedback inverters
M6 mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M7 mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M8 fb mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M9 fb mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* feedback transmission gate, on while GN is high
M10 fb GN m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M11 fb g m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter pair, QN = m
M12 QN mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M13 QN mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
