* master-slave flip-flop that stores on the rising edge of CLK (master open while CLK is low)
.subckt ms_rise CLK D VGND VNB VPB VPWR Q
* clock inverters
M0 cn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M1 cn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M2 cp cn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M3 cp cn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* data inverter
M4 dn D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M5 dn D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* master: transmission-gate latch
M6 dn cn m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M7 dn cp m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M8 mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M9 mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M10 fb mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M11 fb mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M12 fb cp m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M13 fb cn m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave: clocked-inverter latch
M14 x mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M15 s cn x VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M16 s cp y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M17 y mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M18 sb s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M19 sb s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M20 u sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M21 s cp u VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M22 s cn v VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M23 v sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* output
M24 Q s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M25 Q s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
