* isotau leakage: @CELL@ at @CORNER@
@MODELS@
.param vdd=@VDD@
.include "@NETLIST@"

* ONE INSTANCE A STATE
@STATES@

* The default gmin of 1e-12 S across every junction draws more current than
* the cell leaks, so the operating point is taken at 1e-15 S.
.option klu gmin=@GMIN@
.control
set numdgt=16
op
@PRINTS@
quit
.endc
.end
