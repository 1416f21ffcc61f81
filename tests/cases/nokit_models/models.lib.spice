* made-up model library for the reader's tests
.lib tt
.param nokit_corner=1
.include fets/wrappers.spice
.include "fets/passive.spice"
.endl tt

* a section that is never read: its file does not exist
.lib ss
.include fets/no_such_file.spice
.endl ss
