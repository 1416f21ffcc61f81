* isotau capacitance: @CELL@ at @CORNER@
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
* The charge that the pin's source delivers over its ramp and a settling
* time equal to the ramp, divided by the swing.
@CASES@
quit
.endc
.end
