* fet wrappers; the pmos cards are included relative to this file
.include ../cards/pmos.spice

.subckt nokit_nfet d g s b mult=1
.param l=1 w=1
Mnokit_nfet d g s b nokit_n_model l = {l} w = {w}
.model nokit_n_model.0 nmos
+ level = 54
.model nokit_n_model.1 nmos
+ level = 54
.ends nokit_nfet

.subckt nokit_pfet d g s b
Mnokit_pfet d g s b
+ nokit_p_model l={l} w={w}
.ends

* bulk first: the element's terminals are mapped through the ports
.subckt nokit_nfet_bulk_first b d g s
M1 d g s b nokit_global_n
.ends

* a wrapper of a wrapper
.subckt nokit_nfet_outer d g s b
Xinner d g s b nokit_nfet
.ends

* names the model card local to nokit_nfet, which it cannot see
.subckt nokit_nfet_stranger d g s b
M1 d g s b nokit_n_model
.ends

* bins that disagree, nmos first and pmos first
.subckt nokit_split_np d g s b
M1 d g s b nokit_split_np_model
.ends
.subckt nokit_split_pn d g s b
M1 d g s b nokit_split_pn_model
.ends

* two primitive elements
.subckt nokit_pair d g s b
M1 d g s b nokit_global_n
D1 b d nokit_diode_model
.ends

* a primitive whose model has no card
.subckt nokit_mystery d g s b
M1 d g s b nokit_mystery_model
.ends

.model nokit_global_n.0 nmos
.model nokit_split_np_model.0 nmos
.model nokit_split_np_model.1 pmos
.model nokit_split_pn_model.0 pmos
.model nokit_split_pn_model.1 nmos
