* one inverter
.subckt inverter A VGND VNB VPB VPWR Y
M1 Y A VPWR VPB pfet_test w=1 l=0.15
M2 Y A VGND VNB nfet_test w=0.65 l=0.15
.ends
