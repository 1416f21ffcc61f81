package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require isotau::deck
package require isotau::liberty
source [file join $root tests cases recovery_check.tcl]

# CASE LIBRARY
# The removal group comes ahead of the recovery group, and the middle values
# differ from every other value of both tables.
set case_library [file join $root tests cases recovery_dfrtp.lib]
set channel [open $case_library r]
set case_text [read $channel]
close $channel

proc edited {name pairs} {
    makeFile [string map $pairs $::case_text] $name
}

proc middle {file} {
    set point [recovery_check::written $file]
    list [dict get $point recovery] [dict get $point removal] \
        [dict get $point recovery_slews] [dict get $point removal_slews]
}

# WRITTEN TABLES
test recovery-read-1 {middle value of each table, picked by its timing type} -body {
    middle $case_library
} -result {-0.20703 0.48288 {0.5 0.5} {0.5 0.5}}

test recovery-read-2 {timing types swapped between the groups swap the values} -body {
    middle [edited recovery_swapped.lib {removal_rising recovery_rising recovery_rising removal_rising}]
} -result {0.48288 -0.20703 {0.5 0.5} {0.5 0.5}}

test recovery-read-3 {header figures} -body {
    set point [recovery_check::written $case_library]
    lmap name {time vdd input_threshold_pct_rise slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise} {
        dict get $point $name
    }
} -result {1e-9 1.8 50.0 20.0 80.0}

test recovery-read-4 {missing library fails} -body {
    recovery_check::written [file join [temporaryDirectory] nokit_none.lib]
} -returnCodes error -match glob -result {no written library *nokit_none.lib; run make cells and make sample}

test recovery-read-5 {missing removal group fails} -body {
    middle [edited recovery_no_removal.lib {removal_rising hold_rising}]
} -returnCodes error -match glob -result {*holds 0 removal_rising groups of RESET_B to CLK*}

test recovery-read-6 {two recovery groups fail} -body {
    middle [edited recovery_two_recovery.lib {removal_rising recovery_rising}]
} -returnCodes error -match glob -result {*holds 2 recovery_rising groups of RESET_B to CLK*}

test recovery-read-7 {a garbled middle value fails} -body {
    middle [edited recovery_garbled.lib {0.48288 0.48x88}]
} -returnCodes error -match glob -result {*'0.48x88' is not a number*}

test recovery-read-8 {a row short of its axis fails} -body {
    middle [edited recovery_short.lib {"-0.36, -0.20703, 0.16" "-0.36, -0.20703"}]
} -returnCodes error -match glob -result {*recovery_rising of RESET_B*values that do not fill its axes}

test recovery-read-9 {a table of one row without index_2 fails} -body {
    set flat "rise_constraint (\"isotau_constraint_3\") {
                    index_1 (\"0.01, 0.5, 1.5\");
                    values (\"-0.31, -0.20703, 0.12\");
                }"
    if {![regsub {rise_constraint \("isotau_constraint_3x3"\) \{[^\}]*-0\.20703[^\}]*\}} $::case_text $flat text]} {
        error "no recovery table in $::case_library"
    }
    middle [makeFile $text recovery_flat.lib]
} -returnCodes error -match glob -result {*recovery_rising of RESET_B*no middle point on index_2}

test recovery-read-10 {a library without nom_voltage fails} -body {
    middle [edited recovery_no_voltage.lib {"nom_voltage : 1.8;" ""}]
} -returnCodes error -match glob -result {*has no nom_voltage}

test recovery-read-11 {a missing cell fails} -body {
    middle [edited recovery_other_cell.lib {sky130_fd_sc_hd__dfrtp_4 nokit_dfrtp}]
} -returnCodes error -match glob -result {*has no cell sky130_fd_sc_hd__dfrtp_4}

# OFFSETS
test recovery-offset-1 {written value plus 1 ps and 30% inside, negative and positive} -body {
    lmap written {-0.20703 0.48288} {
        lmap where {written inside} {
            format %.4f [expr {[recovery_check::offset $written 1e-9 $where] * 1e12}]
        }
    }
} -result {{-206.0300 -269.1390} {483.8800 338.0160}}

test recovery-offset-2 {an unknown offset fails} -body {
    recovery_check::offset 0.1 1e-9 outside
} -returnCodes error -result {offset 'outside' is neither written nor inside}

# DECK
# The ports are connected by name, whatever their order on the subcircuit.
set netlist [makeFile ".subckt sky130_fd_sc_hd__dfrtp_4 Q VPWR VPB VNB VGND RESET_B D CLK\n.ends\n" recovery_nokit_dfrtp.spice]
set point [recovery_check::written $case_library]

# {start end} of the ramp of SOURCE in DECK
proc ramp_of {deck source} {
    if {![regexp -line "^$source \\S+ 0 pwl\\(0 0 (\\S+) 0 (\\S+) 1.8\\)\$" $deck -> start end]} {
        error "no ramp of $source"
    }
    list $start $end
}

test recovery-deck-1 {clock and release cross the threshold where they are placed} -body {
    set deck [recovery_check::deck $point $netlist "* models" probe 5.7e-9 0.5 1.5]
    lassign [ramp_of $deck vclk] clock_start clock_end
    lassign [ramp_of $deck vreset] release_start release_end
    list [format %.4f [expr {($clock_start + $clock_end) / 2 * 1e9}]] \
        [format %.4f [expr {($clock_end - $clock_start) * 1e9}]] \
        [format %.4f [expr {($release_start + $release_end) / 2 * 1e9}]] \
        [format %.4f [expr {($release_end - $release_start) * 1e9}]]
} -result {6.0000 2.5000 5.7000 0.8333}

test recovery-deck-2 {ports follow the subcircuit's order} -body {
    set deck [recovery_check::deck $point $netlist "* models" probe 5.7e-9 0.5 0.5]
    regexp -line -inline {^xdut .*$} $deck
} -result {{xdut q vpwr vpb vnb vgnd reset_b d clk sky130_fd_sc_hd__dfrtp_4}}

test recovery-deck-3 {a port without a driver fails} -body {
    set other [makeFile ".subckt sky130_fd_sc_hd__dfrtp_4 CLK D SET_B VGND VNB VPB VPWR Q\n.ends\n" recovery_nokit_dfstp.spice]
    recovery_check::deck $point $other "* models" probe 5.7e-9 0.5 0.5
} -returnCodes error -match glob -result {*port SET_B of sky130_fd_sc_hd__dfrtp_4 is not driven here}

test recovery-deck-4 {a release before the run starts fails} -body {
    recovery_check::deck $point $netlist "* models" probe 0.1e-9 0.5 0.5
} -returnCodes error -result {edges of probe start before the run does}

# JUDGEMENT
# Reference clock to Q 500 ps; the push-out limit is 10% and the level limit
# 10% of 1.8 V.
test recovery-judge-1 {push-out just inside 10% captures} -body {
    recovery_check::captures {final 1.8 delay 549.9e-12} 500e-12 1.8
} -result 1

test recovery-judge-2 {push-out just past 10% does not capture} -body {
    recovery_check::captures {final 1.8 delay 550.1e-12} 500e-12 1.8
} -result 0

test recovery-judge-3 {Q ending just inside 10% of the supply captures, just outside does not} -body {
    list [recovery_check::captures {final 1.6201 delay 500e-12} 500e-12 1.8] \
        [recovery_check::captures {final 1.6199 delay 500e-12} 500e-12 1.8]
} -result {1 0}

test recovery-judge-4 {Q peak just inside 10% of the supply blocks, just past does not} -body {
    list [recovery_check::blocks {peak 0.1799 final 0.0} 1.8] \
        [recovery_check::blocks {peak 0.1801 final 0.0} 1.8]
} -result {1 0}

test recovery-judge-5 {Q ending past 10% of the supply does not block} -body {
    recovery_check::blocks {peak 0.1 final 0.1801} 1.8
} -result 0

test recovery-judge-6 {push-out of a longer and a shorter delay} -body {
    list [format %.2f [recovery_check::pushout 600e-12 500e-12]] \
        [format %.2f [recovery_check::pushout 500e-12 600e-12]]
} -result {20.00 -16.67}

test recovery-judge-7 {Q high without a delay fails} -body {
    recovery_check::captures {final 1.8 delay {}} 500e-12 1.8
} -returnCodes error -result {clock to Q delay '' is not a number}

test recovery-judge-8 {a reference of zero fails} -body {
    recovery_check::captures {final 1.8 delay 500e-12} 0 1.8
} -returnCodes error -result {clock to Q delay 0 is not positive}

test recovery-judge-9 {a garbled Q level fails} -body {
    recovery_check::blocks {peak 0.1x final 0.0} 1.8
} -returnCodes error -result {Q level '0.1x' is not a number}

test recovery-judge-10 {a missing Q figure fails} -body {
    recovery_check::blocks {final 0.0} 1.8
} -returnCodes error -match glob -result {*peak*}

cleanupTests
