* one fault per subcircuit
.subckt few_nodes A VGND VNB VPB VPWR Y
M1 Y A VPWR VPB pfet_test w=1 l=0.15
X2 Y A nfet_test w=0.65 l=0.15
.ends

.subckt bad_value A VGND VNB VPB VPWR Y
M1 Y A VPWR VPB pfet_test w=1 l=0.15
M2 Y A VGND VNB nfet_test w=0.6.5 l=0.15
.ends

.subckt bad_cap A VGND VNB VPB VPWR Y
M1 Y A VPWR VPB pfet_test w=1 l=0.15
M2 Y A VGND VNB nfet_test w=0.65 l=0.15
C1 Y VGND ten
.ends

.subckt unknown_model A VGND VNB VPB VPWR Y
M1 Y A VPWR VPB pfet_test w=1 l=0.15
M2 Y A VGND VNB resistor_test w=0.65 l=0.15
.ends

.subckt dangling A B VGND VNB VPB VPWR Y
M1 Y A VPWR VPB pfet_test w=1 l=0.15
M2 Y A VGND VNB nfet_test w=0.65 l=0.15
.ends

.subckt two_supplies A VGND VNB VPB VPWR VDD2 Y Z
M1 Y A VPWR VPB pfet_test w=1 l=0.15
M2 Y A VGND VNB nfet_test w=0.65 l=0.15
M3 Z A VDD2 VPB pfet_test w=1 l=0.15
M4 Z A VGND VNB nfet_test w=0.65 l=0.15
.ends
