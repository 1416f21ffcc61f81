* made-up cells for the kit-wide arc-set comparison, not from any kit
* rising flip-flop, shipped as it is found
.subckt kit_dff CLK D VGND VNB VPB VPWR Q
M0 cn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M1 cn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M2 cp cn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M3 cp cn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M4 dn D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M5 dn D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M6 dn cn m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M7 dn cp m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M8 mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M9 mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M10 fb mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M11 fb mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M12 fb cp m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M13 fb cn m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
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
M24 Q s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M25 Q s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

* the same flip-flop, shipped with an arc that discovery does not find
.subckt kit_dff_odd CLK D VGND VNB VPB VPWR Q
M0 cn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M1 cn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M2 cp cn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M3 cp cn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M4 dn D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M5 dn D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M6 dn cn m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M7 dn cp m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M8 mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M9 mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M10 fb mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M11 fb mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M12 fb cp m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M13 fb cn m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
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
M24 Q s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M25 Q s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

* level shifter: its cross-coupled pull-ups are a loop without a clocked element
.subckt kit_shifter A VGND VLOW VNB VPB VPWR X
M0 an A VLOW VLOW sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M1 an A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M2 x A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
M3 y an VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
M4 x y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M5 y x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M6 X x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
M7 X x VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

* two-input NAND, no loop
.subckt kit_nand A B VGND VNB VPB VPWR Y
M0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M2 Y A n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M3 n B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

* transmission-gate latch with an active-low reset, which discovery does not handle
.subckt kit_dlrtp D E R_B VGND VNB VPB VPWR Q
M0 eb E VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M1 eb E VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M2 dn D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M3 dn D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M4 dn E m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M5 dn eb m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M6 mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M7 mb R_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M8 mb m ma VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M9 ma R_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M10 fb mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M11 fb mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M12 fb eb m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M13 fb E m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M14 Q mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M15 Q mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

* transmission-gate latch that the shipped Liberty does not hold
.subckt kit_latch D E VGND VNB VPB VPWR Q
M0 eb E VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M1 eb E VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M2 dn D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M3 dn D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M4 dn E m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M5 dn eb m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M6 mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M7 mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M8 fb mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M9 fb mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M10 fb eb m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M11 fb E m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M12 Q m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M13 Q m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

* an inverter that the shipped Liberty calls a latch
.subckt kit_ghost A VGND VNB VPB VPWR Y
M0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

* decoupling capacitor, transistors with drain on source
.subckt kit_decap VGND VNB VPB VPWR
M0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.87 l=0.59
M1 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.59
.ends

* filler without transistors
.subckt kit_fill VGND VNB VPB VPWR
.ends
