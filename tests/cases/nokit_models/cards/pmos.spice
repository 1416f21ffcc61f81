* pmos bins for nokit_pfet
.model nokit_p_model.0 pmos
+ level = 54
.model nokit_p_model.1 pmos
.model nokit_p_model.2 pmos
