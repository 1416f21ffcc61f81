* stand-in for sky130_fd_sc_hd.spice in inputs.test, on the models of
* nokit_models; three cells, one with an upper-case card

.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
X0 Q D VGND VNB nokit_nfet
X1 Q D VPWR VPB nokit_pfet
.ends

.subckt sky130_fd_sc_hd__dlxtn_1 D GATE_N VGND VNB VPB VPWR Q
X0 Q D VGND VNB nokit_nfet
X1 Q D VPWR VPB nokit_pfet
.ends

.SUBCKT sky130_fd_sc_hd__dfxtp_12 CLK D VGND VNB VPB VPWR Q
X0 Q D VGND VNB nokit_nfet
X1 Q D VPWR VPB nokit_pfet
.ENDS
