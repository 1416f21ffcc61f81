package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
if {[lsearch $auto_path [file join $root lib]] < 0} {
    lappend auto_path [file join $root lib]
}
package require isotau::corner
package require isotau::deck
package require isotau::measure
package require isotau::ngspice
source [file join $root tests cases sync_check.tcl]

# SYNCHRONIZER WINDOW OF DFXTP_1
# The flow's two-flop synchronizer window for a falling D at its first period
# is run again at tt in a deck written and judged here, with nothing shared
# with lib/measure. Both bisections start 0.1 ps either side of the flow's
# balance and stop under 1e-22 s. The window is the turn less the balance and
# must match the flow's within 2% with the same sign. The result comes from
# make build/runs/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1/sync_CLK_D_fall/result.tcl,
# and a fresh cache makes the deck simulate.
namespace eval sync_sim {
    variable folder [file join $::root build runs $::sync_check::corner $::sync_check::cell]
    variable result [file join $folder $::sync_check::analysis result.tcl]
    variable netlist [file join $::root build extracted $::sync_check::cell.spice]
    variable arcs [file join $::root build arcs $::sync_check::cell.arcs]
    variable scratch [file join [::tcltest::temporaryDirectory] sync]
    variable flow {}
    variable found {}
    variable cache {}                ;# ISOTAU_CACHE before this file, restored after it

    # Bracket ends and bisections of a run that went as planned, around a
    # balance of 100 ps with a window of 2e-17 s
    proc made_up {} {
        set flow [dict create period 1.2e-9 load 1.8e-15 balance 1e-10 window 2e-17]
        set figures {}
        foreach kind {balance turn} {
            foreach end {capture keep} {
                set offset [expr {$end eq "capture" ? 1e-10 + 1e-13 : 1e-10 - 1e-13}]
                set values [dict create offset $offset final [expr {$end eq "capture" ? 0.002 : 1.798}] \
                    clock_at 1.5e-9 data_at [expr {1.5e-9 - $offset}] first_before 1.8 second_before 1.8]
                if {$kind eq "turn"} {
                    dict set values held 1.8
                }
                dict set figures "end $kind $end" $values
            }
        }
        dict set figures "bisection balance" [dict create low [expr {1e-10 - 4e-23}] high [expr {1e-10 + 4e-23}] n 31.0]
        dict set figures "bisection turn" [dict create low [expr {1e-10 + 2e-17 - 4e-23}] high [expr {1e-10 + 2e-17 + 4e-23}] n 31.0]
        list $flow $figures
    }

    proc replay {changes} {
        lassign [made_up] flow figures
        foreach {path value} $changes {
            dict set figures {*}$path $value
        }
        set found [::sync_check::replay $figures $flow 1.8]
        format %.6g [dict get $found window]
    }
}

file delete -force $::sync_sim::scratch
file mkdir $::sync_sim::scratch
set ::sync_sim::cache [expr {[info exists ::env(ISOTAU_CACHE)] ? [list $::env(ISOTAU_CACHE)] : {}}]
set ::env(ISOTAU_CACHE) [file join $::sync_sim::scratch cache]

# FLOW RESULT
test sim-sync-1 {the flow reports a nonzero window at its first period} -body {
    set ::sync_sim::flow [::sync_check::flow $::sync_sim::result]
    puts [format "flow: period %.6g ns, balance %.12g ps, window %.6g s" \
        [expr {[dict get $::sync_sim::flow period] * 1e9}] \
        [expr {[dict get $::sync_sim::flow balance] * 1e12}] [dict get $::sync_sim::flow window]]
    expr {[dict get $::sync_sim::flow window] != 0}
} -result 1

# SIMULATED WINDOW
# Run here at 66 transients: a window of 2.1591e-17 s against the flow's
# 2.18026e-17 s, 0.97% under it, with a balance 18.5 fs later than the flow's.
test sim-sync-2 {simulated window agrees with the flow's within 2%} -body {
    set ::sync_sim::flow [::sync_check::flow $::sync_sim::result]
    set corner [::isotau::corner::load $::sync_check::corner]
    set vdd [dict get $corner vdd]
    set codes [::sync_check::codes $::sync_sim::arcs $::sync_check::old_state]
    set figures [::sync_check::run $::sync_sim::flow $vdd [::isotau::deck::models $corner] \
        $::sync_sim::netlist $codes [file join $::sync_sim::scratch run]]
    set ::sync_sim::found [::sync_check::replay $figures $::sync_sim::flow $vdd]
    set window [dict get $::sync_sim::found window]
    set reference [dict get $::sync_sim::flow window]
    puts [format "simulated: balance %.12g ps after %d halvings, turn %.12g ps after %d, window %.6g s" \
        [expr {[dict get $::sync_sim::found balance] * 1e12}] [dict get $::sync_sim::found balance_halvings] \
        [expr {[dict get $::sync_sim::found turn] * 1e12}] [dict get $::sync_sim::found turn_halvings] $window]
    puts [format "window %.6g s against the flow's %.6g s, %+.3f%%, %d transients" \
        $window $reference [::sync_check::difference_pct $window $reference] [dict get $::sync_sim::found transients]]
    ::sync_check::agrees $window $reference
} -result 1

test sim-sync-3 {the judgement fails against twice the flow's window} -body {
    ::sync_check::agrees [dict get $::sync_sim::found window] [expr {2.0 * [dict get $::sync_sim::flow window]}]
} -result 0

test sim-sync-4 {the judgement fails against the flow's window of the other sign} -body {
    ::sync_check::agrees [dict get $::sync_sim::found window] [expr {-[dict get $::sync_sim::flow window]}]
} -result 0

# AGREEMENT LIMIT
test sim-sync-5 {windows 1.99% either side of the flow's agree, 2.01% either side do not} -body {
    lmap factor {1.0199 0.9801 1.0201 0.9799} {::sync_check::agrees [expr {$factor * 2e-17}] 2e-17}
} -result {1 1 0 0}

test sim-sync-6 {two negative windows within the limit agree} -body {
    ::sync_check::agrees -2.03e-18 -2e-18
} -result 1

test sim-sync-7 {a zero flow window cannot be judged} -body {
    ::sync_check::agrees 2e-17 0.0
} -returnCodes error -match glob -result {flow window is zero*}

test sim-sync-8 {a garbled window cannot be judged} -body {
    ::sync_check::agrees 2e-17 NaN
} -returnCodes error -result {flow window 'NaN' is not a number}

# FLOW RESULT INPUT
test sim-sync-9 {a missing flow result names the make target} -body {
    ::sync_check::flow [file join $::sync_sim::scratch none result.tcl]
} -returnCodes error -match glob -result {no synchronizer result *; run make */none/result.tcl}

test sim-sync-10 {a flow result without a balance bracket fails} -body {
    set file [file join $::sync_sim::scratch result.tcl]
    set channel [open $file w]
    puts $channel {set result {direction fall load 1.8e-15 rows {{period 1.2e-9 window 2e-17}}}}
    close $channel
    ::sync_check::flow $file
} -returnCodes error -match glob -result {*first row has no balance}

test sim-sync-11 {an arc file without slave codes fails} -body {
    set file [file join $::sync_sim::scratch plain.arcs]
    set channel [open $file w]
    puts $channel "# written by sync.test\ncell nokit_flop\nstorage {kind flip_flop}"
    close $channel
    ::sync_check::codes $file 1
} -returnCodes error -match glob -result {*gives no slave code for state 1}

# REPLAY
test sim-sync-12 {a run that went as planned gives the turn less the balance} -body {
    ::sync_sim::replay {}
} -result 2e-17

test sim-sync-13 {a data edge 0.09 ps away from its place passes, 0.11 ps away fails} -body {
    set placed [expr {1.5e-9 - (1e-10 - 1e-13)}]
    list [::sync_sim::replay [list {{end turn keep} data_at} [expr {$placed + 0.09e-12}]]] \
        [catch {::sync_sim::replay [list {{end turn keep} data_at} [expr {$placed + 0.11e-12}]]} message] $message
} -match glob -result {2e-17 1 {end turn keep: data crosses *}}

test sim-sync-14 {bracket ends that decide alike fail} -body {
    ::sync_sim::replay {{{end balance keep} final} 0.002}
} -returnCodes error -result {end balance keep: the deciding output ends in the new state}

test sim-sync-15 {a deciding output between the rails is undecided} -body {
    ::sync_sim::replay {{{end turn capture} final} 0.9}
} -returnCodes error -match glob -result {*undecided}

test sim-sync-16 {a second flop that left the old state before its second edge fails} -body {
    ::sync_sim::replay {{{end turn capture} held} 0.1}
} -returnCodes error -result {end turn capture: the second flop before its second edge has left the old state}

test sim-sync-17 {a bisection stopped just over 1e-22 s fails} -body {
    ::sync_sim::replay [list {{bisection turn} high} [expr {1e-10 + 2e-17 - 4e-23 + 1.01e-22}]]
} -returnCodes error -match glob -result {bisection turn: bracket of * is not under 1e-22 s}

test sim-sync-18 {a printed value that is not a number fails} -body {
    ::sync_sim::replay {{{bisection balance} low} nan}
} -returnCodes error -result {RESULT bisection balance low 'nan' is not a number}

file delete -force $::sync_sim::scratch
if {[llength $::sync_sim::cache] > 0} {
    set ::env(ISOTAU_CACHE) [lindex $::sync_sim::cache 0]
} else {
    unset ::env(ISOTAU_CACHE)
}
cleanupTests
