package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
if {[lsearch $auto_path [file join $root lib]] < 0} {
    lappend auto_path [file join $root lib]
}
package require isotau::corner
package require isotau::deck
package require isotau::liberty
package require isotau::ngspice
source [file join $root tests cases recovery_check.tcl]

# WRITTEN RECOVERY AND REMOVAL OF DFRTP_4
# The recovery and removal of RESET_B to CLK in the committed sample are run
# again at the middle point of each table on the extracted cell, in decks
# written here and judged here, so that nothing is shared with lib/measure.
# A recovery is the release ahead of the clock edge and a removal the release
# after it, threshold to threshold. The written value plus 1 ps must pass and
# the value 30% inside it must fail. The netlist comes from
# `make extract CELLS=dfrtp_4`, and a fresh cache makes every deck simulate.
namespace eval recovery_sim {
    variable corner tt_025C_1v80
    variable library [file join $::root samples ${::recovery_check::cell}__$corner.lib]
    variable netlist [file join $::root build extracted $::recovery_check::cell.spice]
    variable scratch [file join [::tcltest::temporaryDirectory] recovery]
    variable point {}
    variable reference {}
    variable cache {}                ;# ISOTAU_CACHE before this file, restored after it

    # Written values, header figures and model cards, read once
    proc setup {} {
        variable corner
        variable library
        variable netlist
        variable point
        if {[dict size $point] > 0} {
            return $point
        }
        if {![file isfile $netlist]} {
            error "no extracted netlist $netlist; run make extract CELLS=dfrtp_4"
        }
        set point [::recovery_check::written $library]
        set loaded [::isotau::corner::load $corner]
        if {abs([dict get $loaded vdd] - [dict get $point vdd]) > 1e-9} {
            error "$library is written at [dict get $point vdd] V, corner $corner at [dict get $loaded vdd] V"
        }
        dict set point models [::isotau::deck::models $loaded]
        return $point
    }

    # Run of KIND (recovery, removal) with the release at OFFSET from the
    # clock edge, ahead of it for recovery and after it for removal
    proc trial {kind name offset} {
        variable netlist
        variable scratch
        set point [setup]
        lassign [dict get $point ${kind}_slews] clock_slew release_slew
        set clock $::recovery_check::clock_cross
        set release [expr {$kind eq "recovery" ? $clock - $offset : $clock + $offset}]
        set trial [::recovery_check::run $point $netlist [dict get $point models] \
            [file join $scratch ${kind}_$name] "$kind $name" $release $release_slew $clock_slew]

        # The deck's own edges must fall where they were placed.
        set placed [expr {[dict get $trial release] - [dict get $trial clock]}]
        if {abs($placed - ($release - $clock)) > 0.1e-12} {
            error "$kind $name: release lands [expr {$placed * 1e12}] ps from the clock edge, placed at [expr {($release - $clock) * 1e12}] ps"
        }
        if {![::recovery_check::low [dict get $trial before] [dict get $point vdd]]} {
            error "$kind $name: Q sits at [dict get $trial before] V before the clock edge, not cleared"
        }
        return $trial
    }

    proc show {kind name offset trial} {
        variable reference
        set text [format "%s %s: release %.2f ps %s the clock edge, Q peak %.4f V, final %.4f V" \
            $kind $name [expr {abs($offset) * 1e12}] \
            [expr {($kind eq "recovery") == ($offset >= 0) ? "ahead of" : "after"}] \
            [dict get $trial peak] [dict get $trial final]]
        if {[dict get $trial delay] ne ""} {
            append text [format ", clock to Q %.2f ps" [expr {[dict get $trial delay] * 1e12}]]
            if {$reference ne ""} {
                append text [format ", push-out %.2f%%" \
                    [::recovery_check::pushout [dict get $trial delay] $reference]]
            }
        }
        puts $text
    }

    proc offset {kind where} {
        set point [setup]
        ::recovery_check::offset [dict get $point $kind] [dict get $point time] $where
    }
}

file delete -force $::recovery_sim::scratch
set ::recovery_sim::cache [expr {[info exists ::env(ISOTAU_CACHE)] ? [list $::env(ISOTAU_CACHE)] : {}}]
set ::env(ISOTAU_CACHE) [file join $::recovery_sim::scratch cache]

# WRITTEN VALUES
test sim-recovery-1 {sample holds one recovery and one removal of RESET_B at the middle point} -body {
    set point [::recovery_sim::setup]
    puts [format "written recovery %.6g ns at %s ns, removal %.6g ns at %s ns" \
        [dict get $point recovery] [dict get $point recovery_slews] \
        [dict get $point removal] [dict get $point removal_slews]]
    list [dict get $point recovery_slews] [dict get $point removal_slews]
} -result {{0.5 0.5} {0.5 0.5}}

# RECOVERY
# The reference releases RESET_B several ns ahead of the clock edge.
test sim-recovery-2 {reference: Q rises on the clock edge once RESET_B is long released} -body {
    set offset $::recovery_check::reference_lead
    set trial [::recovery_sim::trial recovery reference $offset]
    ::recovery_sim::show recovery reference $offset $trial
    set ::recovery_sim::reference [dict get $trial delay]
    list [::recovery_check::high [dict get $trial final] [dict get $::recovery_sim::point vdd]] \
        [expr {$::recovery_sim::reference > 0.1e-9 && $::recovery_sim::reference < 2e-9}]
} -result {1 1}

test sim-recovery-3 {recovery: at the written value plus 1 ps Q rises within 10% push-out} -body {
    set offset [::recovery_sim::offset recovery written]
    set trial [::recovery_sim::trial recovery written $offset]
    ::recovery_sim::show recovery written $offset $trial
    ::recovery_check::captures $trial $::recovery_sim::reference [dict get $::recovery_sim::point vdd]
} -result 1

test sim-recovery-4 {recovery: 30% inside the written value Q stays low or pushes out past 10%} -body {
    set offset [::recovery_sim::offset recovery inside]
    set trial [::recovery_sim::trial recovery inside $offset]
    ::recovery_sim::show recovery inside $offset $trial
    ::recovery_check::captures $trial $::recovery_sim::reference [dict get $::recovery_sim::point vdd]
} -result 0

# REMOVAL
test sim-removal-1 {removal: at the written value plus 1 ps the clock edge is blocked} -body {
    set offset [::recovery_sim::offset removal written]
    set trial [::recovery_sim::trial removal written $offset]
    ::recovery_sim::show removal written $offset $trial
    ::recovery_check::blocks $trial [dict get $::recovery_sim::point vdd]
} -result 1

test sim-removal-2 {removal: 30% inside the written value the clock edge captures D} -body {
    set offset [::recovery_sim::offset removal inside]
    set trial [::recovery_sim::trial removal inside $offset]
    ::recovery_sim::show removal inside $offset $trial
    list [::recovery_check::blocks $trial [dict get $::recovery_sim::point vdd]] \
        [::recovery_check::high [dict get $trial final] [dict get $::recovery_sim::point vdd]]
} -result {0 1}

file delete -force $::recovery_sim::scratch
if {[llength $::recovery_sim::cache] > 0} {
    set ::env(ISOTAU_CACHE) [lindex $::recovery_sim::cache 0]
} else {
    unset ::env(ISOTAU_CACHE)
}
cleanupTests
