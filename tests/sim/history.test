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

# WRITTEN LATCH TABLES UNDER BOTH HISTORIES
# The middle point of each written dlxtn_1 constraint table runs from the DC
# start with the latch open and from a close and reopen of GATE_N. The
# written value plus the stop width must pass and the value 30% inside must
# fail under each. The D-rise hold is the case in which the DC start moved
# the boundary: at commit e76414e the table held -134.3 ps there, and from
# the DC start Q took the new value 2 ps outside it. The runs share the build
# cache, so `isotau check-constraints` finds them there afterwards.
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

    # Verdict of each history at the middle of the written table of TYPE and
    # DIRECTION, with the written value
    proc middle {type direction} {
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
        set written [lindex [dict get $table values] $i $j]
        set arc [list pin D related_pin GATE_N timing_type $type sides {{}}]
        set verdicts {}
        foreach history {dc reopen} {
            dict set ctx history $history
            set folder [file join $::root build runs $corner $cell check_${type}_D_$direction]
            if {$history ne "reopen"} {
                append folder _$history
            }
            set result [::isotau::measure::constraint_check $ctx $arc $direction \
                [lindex [dict get $table index_1] $i] [lindex [dict get $table index_2] $j] $written $folder]
            lappend verdicts $history [dict get $result verdict] [dict get $result inside passes]
        }
        return $verdicts
    }
}

test sim-history-1 {D-rise hold holds from the DC start and after a close and reopen} -body {
    history_check::middle hold_rising rise
} -result {dc pass 0 reopen pass 0}

test sim-history-2 {D-fall hold holds under both histories} -body {
    history_check::middle hold_rising fall
} -result {dc pass 0 reopen pass 0}

test sim-history-3 {D-rise setup holds under both histories} -body {
    history_check::middle setup_rising rise
} -result {dc pass 0 reopen pass 0}

test sim-history-4 {D-fall setup holds under both histories} -body {
    history_check::middle setup_rising fall
} -result {dc pass 0 reopen pass 0}

cleanupTests
