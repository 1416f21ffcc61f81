* isotau sensitise: @CELL@ at @CORNER@
@MODELS@
.param vdd=@VDD@
.include "@NETLIST@"

* SUPPLIES
@SUPPLIES@

* CELL AND STIMULUS
xdut @PORTS@ @CELL@
@SOURCES@
@LOADS@

.option klu method=gear reltol=@RELTOL@
.control
set numdgt=16

* ONE CASE A BLOCK
* Each case stores the old state with an initialising edge, sets the side
* inputs and moves the related pin once; the output level is read at the end.
@CASES@
quit
.endc
.end
