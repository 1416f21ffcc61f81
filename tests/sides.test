package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require isotau::measure

# SYNTHETIC STATES
# Each state has a full 3 x 3 table whose corners all differ; a point run
# reads the state's table, and every run is counted.
namespace eval sides_test {
    variable tables {}
    variable calls {}

    proc point {side name position} {
        variable tables
        variable calls
        lappend calls [list point $side $name]
        lassign $position i j
        lindex [dict get $tables $side] $i $j
    }

    proc full {side} {
        variable tables
        variable calls
        lappend calls [list full $side]
        dict create values [dict get $tables $side] transients 80
    }

    proc run {given sides} {
        variable tables $given
        variable calls {}
        ::isotau::measure::side_table $sides ::sides_test::point ::sides_test::full {0 0} {2 2} {1 1}
    }

    variable larger {{0.10 0.20 0.30} {0.11 0.21 0.31} {0.12 0.22 0.33}}
    variable smaller {{0.08 0.18 0.28} {0.09 0.19 0.29} {0.10 0.20 0.31}}
    variable bumped {{0.08 0.18 0.28} {0.09 0.25 0.29} {0.10 0.20 0.31}}
    variable crossed {{0.12 0.18 0.28} {0.09 0.19 0.29} {0.10 0.20 0.30}}
}

test sides-1 {the larger state is written whichever comes first} -body {
    set one [sides_test::run [dict create {D 0} $sides_test::larger {D 1} $sides_test::smaller] {{D 0} {D 1}}]
    set two [sides_test::run [dict create {D 0} $sides_test::smaller {D 1} $sides_test::larger] {{D 0} {D 1}}]
    list [dict get [lindex $one 1] chosen] [dict get [lindex $two 1] chosen] \
        [expr {[dict get [lindex $one 0] values] eq $sides_test::larger}] \
        [expr {[dict get [lindex $two 0] values] eq $sides_test::larger}]
} -result {{D 0} {D 1} 1 1}

test sides-2 {the lead is the smaller margin of the two corners, and the third point confirms it} -body {
    lassign [sides_test::run [dict create {D 0} $sides_test::larger {D 1} $sides_test::smaller] {{D 0} {D 1}}] table report
    list [format %.3f [dict get $report leads {D 1}]] [dict get $report confirm] [dict get $report full] \
        [lsort -unique [lmap call $sides_test::calls {lindex $call 0}]] [llength $sides_test::calls]
} -result {0.020 {{D 1} 0.19} {{D 0}} {full point} 6}

test sides-3 {a state that beats the written one at the third point runs in full, larger value at each point} -body {
    lassign [sides_test::run [dict create {D 0} $sides_test::larger {D 1} $sides_test::bumped] {{D 0} {D 1}}] table report
    list [dict get $report full] [lindex [dict get $table values] 1 1] [lindex [dict get $table values] 0 0] \
        [lindex [dict get $table values] 2 2]
} -result {{{D 0} {D 1}} 0.25 0.1 0.33}

test sides-4 {corners that disagree run both states in full} -body {
    lassign [sides_test::run [dict create {D 0} $sides_test::larger {D 1} $sides_test::crossed] {{D 0} {D 1}}] table report
    list [dict get $report chosen] [dict get $report full] [lindex [dict get $table values] 0 0] \
        [lindex [dict get $table values] 2 2]
} -result {{D 0} {{D 0} {D 1}} 0.12 0.33}

test sides-5 {one state is not a choice} -body {
    sides_test::run [dict create {D 0} $sides_test::larger] {{D 0}}
} -returnCodes error -result {side_table wants at least two side states, got 1}

test sides-6 {a point that gives no number fails naming the state} -body {
    sides_test::run [dict create {D 0} $sides_test::larger {D 1} {{x 0.1 0.1} {0.1 0.1 0.1} {0.1 0.1 0.1}}] {{D 0} {D 1}}
} -returnCodes error -result {side state {D 1} at the low corner gave 'x', not a number}

test sides-7 {full tables of another size fail} -body {
    sides_test::run [dict create {D 0} $sides_test::larger {D 1} {{0.12 0.18 0.28 0.3} {0.09 0.19 0.29 0.3} {0.10 0.20 0.30 0.3}}] {{D 0} {D 1}}
} -returnCodes error -result {full tables of side states {D 0} and {D 1} differ in size}

# STIMULUS HISTORIES
# The close-and-reopen table has run; the DC start reads its own table at the
# screened points and in full, and every run is counted.
namespace eval history_test {
    variable dc {}
    variable calls {}

    proc points {positions} {
        variable dc
        variable calls
        lappend calls [list points $positions]
        lmap position $positions {lindex $dc {*}$position}
    }

    proc full {} {
        variable dc
        variable calls
        lappend calls full
        dict create values $dc transients 77
    }

    proc run {reopen given} {
        variable dc $given
        variable calls {}
        ::isotau::measure::history_table [dict create values $reopen transients 80] \
            ::history_test::points ::history_test::full {{0 0} {2 2} {1 1}}
    }

    proc same {table other} {
        string equal [lmap a [concat {*}$table] {expr {double($a)}}] [lmap b [concat {*}$other] {expr {double($b)}}]
    }

    variable larger {{0.10 0.20 0.30} {0.11 0.21 0.31} {0.12 0.22 0.33}}
    variable smaller {{0.08 0.18 0.28} {0.09 0.19 0.29} {0.10 0.20 0.31}}
    variable centre {{0.08 0.18 0.28} {0.09 0.25 0.29} {0.10 0.20 0.31}}
    variable crossed {{0.12 0.18 0.28} {0.09 0.19 0.29} {0.10 0.20 0.30}}
    variable equal {{0.10 0.18 0.28} {0.09 0.21 0.29} {0.10 0.20 0.33}}
}

test history-1 {the larger of two unequal histories is written, in both orders} -body {
    lassign [history_test::run $history_test::larger $history_test::smaller] reopen_leads report_one
    set calls_one $history_test::calls
    lassign [history_test::run $history_test::smaller $history_test::larger] dc_leads report_two
    list [history_test::same [dict get $reopen_leads values] $history_test::larger] [dict get $report_one full] $calls_one \
        [history_test::same [dict get $dc_leads values] $history_test::larger] [dict get $report_two full] $history_test::calls \
        [dict get $report_two transients]
} -result {1 reopen {{points {{0 0} {2 2} {1 1}}}} 1 {reopen dc} {{points {{0 0} {2 2} {1 1}}} full} 77}

test history-2 {the screen gives both histories and the lead at each point} -body {
    lassign [history_test::run $history_test::larger $history_test::smaller] table report
    list [dict get $report reopen] [dict get $report dc] [lmap lead [dict get $report leads] {format %.2f $lead}]
} -result {{0.10 0.33 0.21} {0.08 0.31 0.19} {0.02 0.02 0.02}}

test history-3 {a DC lead at the centre alone runs it in full, the larger value at each point} -body {
    lassign [history_test::run $history_test::larger $history_test::centre] table report
    list [dict get $report full] [lindex [dict get $table values] 1 1] [lindex [dict get $table values] 0 0] \
        [lindex [dict get $table values] 2 2] [lindex [dict get $table values] 0 1]
} -result {{reopen dc} 0.25 0.1 0.33 0.2}

test history-4 {a lead that changes sign between the corners runs both in full} -body {
    lassign [history_test::run $history_test::larger $history_test::crossed] table report
    list [dict get $report full] [lindex [dict get $table values] 0 0] [lindex [dict get $table values] 2 2]
} -result {{reopen dc} 0.12 0.33}

test history-5 {equal values at the screened points leave the DC start to the screen} -body {
    lassign [history_test::run $history_test::larger $history_test::equal] table report
    list [dict get $report full] [dict get $report leads]
} -result {reopen {0.0 0.0 0.0}}

test history-6 {a DC-start point that gives no number fails naming it} -body {
    history_test::run $history_test::larger {{0.1 0.1 0.1} {0.1 garbled 0.1} {0.1 0.1 0.1}}
} -returnCodes error -result {the DC-start screen at point 1 1 gave 'garbled', not a number}

test history-7 {a DC-start table of another size fails} -body {
    history_test::run $history_test::larger {{0.12 0.18 0.28 0.3} {0.09 0.19 0.29 0.3} {0.10 0.20 0.30 0.3}}
} -returnCodes error -result {the DC-start table is 3 by 4, the close-and-reopen table 3 by 3}

test history-8 {a screen that returns too few values fails} -body {
    ::isotau::measure::history_table [dict create values $history_test::larger] \
        {apply {{positions} {list 0.1 0.2}}} {apply {{} {error unreachable}}} {{0 0} {2 2} {1 1}}
} -returnCodes error -result {the DC-start screen gave 2 values for 3 points}

test history-9 {a screened point off the close-and-reopen table fails} -body {
    ::isotau::measure::history_table [dict create values $history_test::larger] \
        ::history_test::points ::history_test::full {{0 0} {3 3}}
} -returnCodes error -result {the close-and-reopen table has no value at point 3 3}

cleanupTests
