* isotau edge precision probe, a ramp into a resistor
v1 x 0 pwl(0 0 @START@ 0 @END@ @HIGH@ @STOP@ @HIGH@)
r1 x 0 1k

.control
set numdgt=16
@BASE@
@SHIFTED@

* EDGES AS VECTORS
alter @v1[pwl] = base
tran @STEP@ @STOP@
@SAMPLE@
echo RESULT vector base
print vmeas vexact

alter @v1[pwl] = shifted
tran @STEP@ @STOP@
@SAMPLE@
echo RESULT vector shifted
print vmeas vexact

* EDGES AS TEXT
* The old path, kept to show that $& text drops the shift.
let start = shifted[2]
let end = shifted[4]
alter @v1[pwl] = [ 0 0 $&start 0 $&end @HIGH@ @STOP@ @HIGH@ ]
tran @STEP@ @STOP@
@SAMPLE@
echo RESULT text shifted
print vmeas vexact
quit
.endc
.end
