* stand-in for sky130_fd_sc_hd.spice in inputs.test
* three cells, one with an upper-case card

.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
.ends

.subckt sky130_fd_sc_hd__dlxtn_1 D GATE_N VGND VNB VPB VPWR Q
.ends

.SUBCKT sky130_fd_sc_hd__dfxtp_12 CLK D VGND VNB VPB VPWR Q
.ENDS
