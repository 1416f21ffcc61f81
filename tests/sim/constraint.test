package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
if {[lsearch $auto_path [file join $root lib]] < 0} {
    lappend auto_path [file join $root lib]
}
package require isotau::corner
package require isotau::spice
package require isotau::measure

# DFXTP_1 AT TT
# The extracted netlist comes from `make extract CELLS=dfxtp_1`. A fresh
# cache makes every deck simulate.
namespace eval setup_check {
    variable cell sky130_fd_sc_hd__dfxtp_1
    variable netlist [file join $::root build extracted $cell.spice]
    variable scratch [file join [::tcltest::temporaryDirectory] constraint]
    variable arcs {
        cell sky130_fd_sc_hd__dfxtp_1 kind flip_flop
        rails {VGND primary_ground VNB pwell VPB nwell VPWR primary_power}
        pins {CLK {direction input role clock pg {VPWR VGND}} D {direction input role data pg {VPWR VGND}}
              Q {direction output function IQ pg {VPWR VGND}}}
        group {type ff names {IQ IQ_N} clocked_on CLK next_state D}
        store {0 {D 0} 1 {D 1}}
        clock {pin CLK active rise}
        arcs {{pin D related_pin CLK timing_type setup_rising sides {{}}}}
    }
    variable arc {pin D related_pin CLK timing_type setup_rising sides {{}}}

    proc context {} {
        variable cell
        variable netlist
        variable arcs
        if {![file isfile $netlist]} {
            error "no extracted netlist $netlist; run make extract CELLS=dfxtp_1"
        }
        set corner [::isotau::corner::load tt_025C_1v80]
        set header [::isotau::corner::header $corner]
        foreach part {units thresholds} {
            if {[dict exists $header $part]} {
                set header [dict merge $header [dict get $header $part]]
            }
        }
        set ports [dict get [::isotau::spice::read $netlist $cell] ports]
        set ctx [::isotau::measure::context $cell $arcs $corner $header $netlist $ports]
        dict set ctx reltol 1e-4
        dict set ctx step 2e-12
        return $ctx
    }
}

set ::setup_check::ctx {}
set ::setup_check::table {}
set ::setup_check::written {}
file delete -force $::setup_check::scratch
set ::env(ISOTAU_CACHE) [file join $::setup_check::scratch cache]

# BISECTION
# Shipped setup at this point is near 0.17 ns; a factor of 2 either way or a
# hold-like negative value falls outside the range.
test sim-constraint-1 {setup rise at clock 0.01 ns, data 0.5 ns} -body {
    set ::setup_check::ctx [::setup_check::context]
    set ::setup_check::table [::isotau::measure::constraint_table $::setup_check::ctx $::setup_check::arc \
        rise {0.01} {0.5} [file join $::setup_check::scratch table]]
    set ::setup_check::written [lindex [dict get $::setup_check::table values] 0 0]
    set reference [lindex [dict get $::setup_check::table reference] 0 0]
    list [expr {$::setup_check::written > 0.1 && $::setup_check::written < 0.3}] \
        [expr {$reference > 0.15 && $reference < 0.45}]
} -result {1 1}

# CHECK OF THE WRITTEN VALUE
test sim-constraint-2 {bisected value passes at plus the stop width and fails 30% inside} -body {
    set check [::isotau::measure::constraint_check $::setup_check::ctx $::setup_check::arc rise 0.01 0.5 \
        $::setup_check::written [file join $::setup_check::scratch check_written]]
    list [dict get $check verdict] [dict get $check written passes] [dict get $check inside passes] \
        [expr {[dict get $check written pushout] <= 10.0}]
} -result {pass 1 0 1}

test sim-constraint-3 {half the bisected value is optimistic and fails at the written value} -body {
    set check [::isotau::measure::constraint_check $::setup_check::ctx $::setup_check::arc rise 0.01 0.5 \
        [expr {$::setup_check::written / 2.0}] [file join $::setup_check::scratch check_half]]
    list [dict get $check verdict] [dict get $check written passes] [llength [dict get $check reasons]]
} -result {fail 0 1}

file delete -force $::setup_check::scratch
cleanupTests
