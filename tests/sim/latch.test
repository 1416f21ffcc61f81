package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
if {[lsearch $auto_path [file join $root lib]] < 0} {
    lappend auto_path [file join $root lib]
}
package require isotau::corner
package require isotau::spice
package require isotau::discover
package require isotau::measure

# DLXTN_1 AT TT
# The extracted netlist and the arc file come from `make lib`. A fresh cache
# makes the deck simulate.
namespace eval latch_check {
    variable cell sky130_fd_sc_hd__dlxtn_1
    variable netlist [file join $::root build extracted $cell.spice]
    variable arc_file [file join $::root build arcs $cell.arcs]
    variable scratch [file join [::tcltest::temporaryDirectory] latch]
    variable arc {pin D related_pin GATE_N timing_type hold_rising sides {{}}}

    proc context {} {
        variable cell
        variable netlist
        variable arc_file
        foreach file [list $netlist $arc_file] {
            if {![file isfile $file]} {
                error "no $file; run make lib"
            }
        }
        set corner [::isotau::corner::load tt_025C_1v80]
        set header [::isotau::corner::header $corner]
        foreach part {units thresholds} {
            if {[dict exists $header $part]} {
                set header [dict merge $header [dict get $header $part]]
            }
        }
        set ports [dict get [::isotau::spice::read $netlist $cell] ports]
        set ctx [::isotau::measure::context $cell [::isotau::discover::read $arc_file] $corner $header $netlist $ports]
        dict set ctx reltol 1e-4
        dict set ctx step 2e-12
        dict set ctx init_ramp [expr {0.01e-9 / 0.6}]
        return $ctx
    }
}

file delete -force $::latch_check::scratch
set ::env(ISOTAU_CACHE) [file join $::latch_check::scratch cache]

# GLITCH
# Hold of D rising at clock and data slews of 1.5 ns, as in the bisection of
# the written table: with D rising 89.95 ps before GATE_N rises, Q keeps its
# 0 within 14 mV; at 97.45 ps it ends at 0 as well, but on the way it rises
# by 0.48 V, past the 0.18 V (10% of the supply) that a kept level may move.
# Only the level rule fails the second trial.
test sim-latch-1 {latch hold: a trial that ends right but glitches past 10% of the supply fails} -body {
    set ctx [::latch_check::context]
    set slews [list 1.5e-9]
    set times [::isotau::measure::constraint_timeline $ctx $slews $slews]
    set trials [lindex [::isotau::measure::constraint_runs $ctx $::latch_check::arc rise $slews $slews \
        [list [dict get $times far] -89.95e-12 -97.45e-12] {{0 1} {0 0} {0 0}} 1 \
        [file join $::latch_check::scratch hold]] 0]
    set verdicts [::isotau::measure::verdicts $ctx $trials 0 point hold]
    lassign [lrange $trials 1 2] inside glitch
    list $verdicts [expr {[dict get $inside departure] < 0.05}] \
        [expr {[dict get $glitch final] < 0.09}] [expr {[dict get $glitch departure] > 0.18}]
} -result {{1 1 0} 1 1 1}

file delete -force $::latch_check::scratch
cleanupTests
