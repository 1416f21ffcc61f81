* cells on the made-up model library in nokit_models
.subckt nokit_inverter A VGND VNB VPB VPWR Y
X1 Y A VPWR VPB nokit_pfet w=1 l=0.15
X2 VNB Y A VGND nokit_nfet_bulk_first w=0.65 l=0.15
.ends

.subckt nokit_nested A VGND VNB VPB VPWR Y
X1 Y A VPWR VPB nokit_pfet w=1 l=0.15
X2 Y A VGND VNB nokit_nfet_outer w=0.65 l=0.15
M3 Y A VGND VNB nokit_global_n w=0.65 l=0.15
.ends

.subckt nokit_stranger A VGND VNB VPB VPWR Y
X1 Y A VPWR VPB nokit_pfet w=1 l=0.15
X2 Y A VGND VNB nokit_nfet_stranger w=0.65 l=0.15
.ends

.subckt nokit_split_np A VGND VNB VPB VPWR Y
X1 Y A VPWR VPB nokit_pfet w=1 l=0.15
X2 Y A VGND VNB nokit_split_np w=0.65 l=0.15
.ends

.subckt nokit_split_pn A VGND VNB VPB VPWR Y
X1 Y A VPWR VPB nokit_pfet w=1 l=0.15
X2 Y A VGND VNB nokit_split_pn w=0.65 l=0.15
.ends

.subckt nokit_pair A VGND VNB VPB VPWR Y
X1 Y A VPWR VPB nokit_pfet w=1 l=0.15
X2 Y A VGND VNB nokit_pair w=0.65 l=0.15
.ends

.subckt nokit_mystery_cell A VGND VNB VPB VPWR Y
X1 Y A VPWR VPB nokit_pfet w=1 l=0.15
X2 Y A VGND VNB nokit_mystery w=0.65 l=0.15
.ends

.subckt nokit_passive A VGND VNB VPB VPWR Y
X1 mid A VPWR VPB nokit_pfet w=1 l=0.15
X2 mid A VGND VNB nokit_nfet w=0.65 l=0.15
XR3 mid Y nokit_res mult=2
XC4 Y VGND nokit_cap
XD5 VNB Y nokit_diode
.ends

.subckt nokit_buffer A VGND VNB VPB VPWR Y
Xfirst A VGND VNB VPB VPWR mid nokit_inverter
Xsecond mid VGND VNB VPB VPWR Y nokit_inverter
.ends

.subckt nokit_unknown A VGND VNB VPB VPWR Y
X1 Y A VPWR VPB nokit_unknown_p w=1 l=0.15
X2 Y A VGND VNB nokit_unknown_n w=0.65 l=0.15
.ends

.subckt nokit_card_call A VGND VNB VPB VPWR Y
X1 Y A VPWR VPB nokit_pfet w=1 l=0.15
X2 Y A VGND VNB nokit_global_n w=0.65 l=0.15
.ends

.subckt nokit_self A VGND VNB VPB VPWR Y
Xinner A VGND VNB VPB VPWR Y nokit_self
.ends
