package require Tcl 8.6
package require isotau::deck
package require isotau::ngspice
package require isotau::spice
package require isotau::corner
package require isotau::discover
package provide isotau::measure 1.0

namespace eval ::isotau::measure {}

foreach part {bench delay refine search sides constraint pulse capacitance leakage sensitise meta sync assemble} {
    source [file join [file dirname [info script]] $part.tcl]
}
unset part
