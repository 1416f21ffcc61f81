* isotau leakage states: @CELL@ at @CORNER@
@MODELS@
.param vdd=@VDD@
.include "@NETLIST@"

* SUPPLIES
@SUPPLIES@

* CELL AND STIMULUS
xdut @PORTS@ @CELL@
@SOURCES@

.option klu method=gear reltol=@RELTOL@
.control
set numdgt=16

* ONE STATE A BLOCK
* The stored bit is written by a clock edge, the inputs move to the state's
* levels, and every node voltage at the end seeds the operating point.
@CASES@
quit
.endc
.end
