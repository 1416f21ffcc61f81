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
package require isotau::liberty

# WRITTEN LATCH TABLES UNDER EVERY HISTORY
# The middle point of each written dlxtn_1 constraint table runs from a close
# and reopen of GATE_N with the old state held, from one with the other
# state held (D returns to its first level while the latch is open), and from
# the DC start with the latch open. The written value plus the stop width
# must pass and the value 30% inside must fail under each. The D-rise hold is
# the case in which the history moved the boundary: at commit e76414e the
# table held -134.3 ps there, and from the DC start Q took the new value 2 ps
# outside it; at commit fd82ad3 it held -129.7 ps, and after a close on the
# other state Q took the new value up to 5 ps outside it. The runs share the
# build cache, so `isotau check-constraints` finds them there afterwards.
namespace eval history_check {
    variable cell sky130_fd_sc_hd__dlxtn_1
    variable corner tt_025C_1v80
    variable library [file join $::root build lib $corner isotau_hd_$corner.lib]

    proc context {} {
        variable cell
        variable corner
        set netlist [file join $::root build extracted $cell.spice]
        set arc_file [file join $::root build arcs $cell.arcs]
        foreach file [list $netlist $arc_file] {
            if {![file isfile $file]} {
                error "no $file; run make lib"
            }
        }
        set loaded [::isotau::corner::load $corner]
        set header [::isotau::corner::header $loaded]
        set header [dict merge [dict get $header units] [dict get $header thresholds] \
            [dict create slew_derate_from_library [dict get $header slew_derate_from_library]]]
        set ports [dict get [::isotau::spice::read $netlist $cell] ports]
        set ctx [::isotau::measure::context $cell [::isotau::discover::read $arc_file] $loaded $header $netlist $ports]
        dict set ctx reltol 1e-4
        dict set ctx step 2e-12
        return $ctx
    }

    # Verdict of each history at point {I J} of the written table of TYPE and
    # DIRECTION (the middle when empty)
    proc point {type direction {position ""}} {
        variable cell
        variable corner
        variable library
        if {![file isfile $library]} {
            error "no $library; run make lib"
        }
        set ctx [context]
        set found {}
        foreach group [::isotau::liberty::tables $library $cell] {
            if {[dict get $group timing_type] eq $type && [dict get $group pin] eq "D"} {
                lappend found $group
            }
        }
        if {[llength $found] != 1} {
            error "$library holds [llength $found] $type groups of D in $cell, not one"
        }
        set table [dict get [lindex $found 0] tables ${direction}_constraint]
        set i [expr {[llength [dict get $table index_1]] / 2}]
        set j [expr {[llength [dict get $table index_2]] / 2}]
        set name ""
        if {$position ne ""} {
            lassign $position i j
            set name _${i}_$j
        }
        set written [lindex [dict get $table values] $i $j]
        set arc [list pin D related_pin GATE_N timing_type $type sides {{}}]
        set verdicts {}
        foreach history [::isotau::measure::histories_of $ctx $arc] {
            dict set ctx history $history
            set folder [file join $::root build runs $corner $cell check_${type}_D_$direction$name]
            if {$history ne "reopen"} {
                append folder _$history
            }
            set result [::isotau::measure::constraint_check $ctx $arc $direction \
                [lindex [dict get $table index_1] $i] [lindex [dict get $table index_2] $j] $written $folder \
                [list [dict get $table index_1] [dict get $table index_2]]]
            lappend verdicts $history [dict get $result verdict] [dict get $result inside passes]
        }
        return $verdicts
    }
}

test sim-history-1 {D-rise hold holds under every history at the middle point} -body {
    history_check::point hold_rising rise
} -result {reopen pass 0 other pass 0 dc pass 0}

test sim-history-2 {D-fall hold holds under every history at the middle point} -body {
    history_check::point hold_rising fall
} -result {reopen pass 0 other pass 0 dc pass 0}

test sim-history-3 {D-rise setup holds under every history at the middle point} -body {
    history_check::point setup_rising rise
} -result {reopen pass 0 other pass 0 dc pass 0}

test sim-history-4 {D-fall setup holds under every history at the middle point} -body {
    history_check::point setup_rising fall
} -result {reopen pass 0 other pass 0 dc pass 0}

# UNSCREENED POINT
# The histories are screened at the corners and the centre only, so the
# first clock slew with the last data slew is checked as well, in folders of
# its own that `isotau check-constraints` does not run.
test sim-history-5 {D-rise hold holds under every history at an unscreened point} -body {
    history_check::point hold_rising rise {0 2}
} -result {reopen pass 0 other pass 0 dc pass 0}

test sim-history-6 {D-fall hold holds under every history at an unscreened point} -body {
    history_check::point hold_rising fall {0 2}
} -result {reopen pass 0 other pass 0 dc pass 0}

test sim-history-7 {D-rise setup holds under every history at an unscreened point} -body {
    history_check::point setup_rising rise {0 2}
} -result {reopen pass 0 other pass 0 dc pass 0}

test sim-history-8 {D-fall setup holds under every history at an unscreened point} -body {
    history_check::point setup_rising fall {0 2}
} -result {reopen pass 0 other pass 0 dc pass 0}

cleanupTests
