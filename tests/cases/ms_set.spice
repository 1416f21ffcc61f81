* master-slave flip-flop on the rising edge of CLK with an active-low asynchronous set
.subckt ms_set CLK D SET_B VGND VNB VPB VPWR Q
* master: transmission gate in, clocked inverter back from mf = !(m & SET_B)
M0 dn cp m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M1 dn cn m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M2 mf m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M3 mf SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M4 mf m ma VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M5 ma SET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M6 mu mf VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M7 m cn mu VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M8 m cp md VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M9 md mf VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* slave: clocked inverter in from m, set pull-up, clocked inverter back from sb
M10 su m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M11 s cn su VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M12 s cp sd VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M13 sd m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M14 s SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M15 sb s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M16 sb s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M17 fu sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M18 s cp fu VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M19 s cn fa VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M20 fa sb fb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M21 fb SET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* output
M22 Q sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
M23 Q sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* data and clock inverters, last as in the kit's own netlists
M24 dn D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M25 dn D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M26 cn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M27 cn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M28 cp cn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M29 cp cn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
