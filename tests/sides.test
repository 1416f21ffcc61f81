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
# The close-and-reopen table has run; each other history reads its own table
# at the screened points and in full, and every run is counted.
namespace eval history_test {
    variable tables {}
    variable calls {}

    proc points {history positions} {
        variable tables
        variable calls
        lappend calls [list points $history]
        lmap position $positions {lindex [dict get $tables $history] {*}$position}
    }

    proc full {history} {
        variable tables
        variable calls
        lappend calls [list full $history]
        dict create values [dict get $tables $history] transients 77
    }

    proc run {reopen given} {
        variable tables $given
        variable calls {}
        ::isotau::measure::history_table [dict create values $reopen transients 80] [dict keys $given] \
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
    variable corner {{0.10 0.20 0.30} {0.11 0.21 0.31} {0.12 0.22 0.36}}
    variable between {{0.09 0.19 0.29} {0.10 0.20 0.30} {0.11 0.21 0.32}}
}

test history-1 {the larger of two unequal histories is written, in both orders} -body {
    lassign [history_test::run $history_test::larger [dict create dc $history_test::smaller]] reopen_leads report_one
    set calls_one $history_test::calls
    lassign [history_test::run $history_test::smaller [dict create dc $history_test::larger]] dc_leads report_two
    list [history_test::same [dict get $reopen_leads values] $history_test::larger] [dict get $report_one full] $calls_one \
        [history_test::same [dict get $dc_leads values] $history_test::larger] [dict get $report_two full] $history_test::calls \
        [dict get $report_two transients]
} -result {1 reopen {{points dc}} 1 {reopen dc} {{points dc} {full dc}} 77}

test history-2 {the screen gives each history and its lead at each point} -body {
    lassign [history_test::run $history_test::larger [dict create dc $history_test::smaller]] table report
    list [dict get $report reopen] [dict get $report screens dc] [lmap lead [dict get $report leads dc] {format %.2f $lead}]
} -result {{0.10 0.33 0.21} {0.08 0.31 0.19} {0.02 0.02 0.02}}

test history-3 {a lead at the centre alone runs the history in full, the larger value at each point} -body {
    lassign [history_test::run $history_test::larger [dict create dc $history_test::centre]] table report
    list [dict get $report full] [lindex [dict get $table values] 1 1] [lindex [dict get $table values] 0 0] \
        [lindex [dict get $table values] 2 2] [lindex [dict get $table values] 0 1]
} -result {{reopen dc} 0.25 0.1 0.33 0.2}

test history-4 {a lead that changes sign between the corners runs both in full} -body {
    lassign [history_test::run $history_test::larger [dict create dc $history_test::crossed]] table report
    list [dict get $report full] [lindex [dict get $table values] 0 0] [lindex [dict get $table values] 2 2]
} -result {{reopen dc} 0.12 0.33}

test history-5 {equal values at the screened points leave the history to the screen} -body {
    lassign [history_test::run $history_test::larger [dict create dc $history_test::equal]] table report
    list [dict get $report full] [dict get $report leads dc]
} -result {reopen {0.0 0.0 0.0}}

test history-6 {a screened point that gives no number fails naming the history and point} -body {
    history_test::run $history_test::larger [dict create dc {{0.1 0.1 0.1} {0.1 garbled 0.1} {0.1 0.1 0.1}}]
} -returnCodes error -result {the dc screen at point 1 1 gave 'garbled', not a number}

test history-7 {a full table of another size fails} -body {
    history_test::run $history_test::larger [dict create dc {{0.12 0.18 0.28 0.3} {0.09 0.19 0.29 0.3} {0.10 0.20 0.30 0.3}}]
} -returnCodes error -result {the dc table is 3 by 4, the close-and-reopen table 3 by 3}

test history-8 {a screen that returns too few values fails} -body {
    ::isotau::measure::history_table [dict create values $history_test::larger] dc \
        {apply {{history positions} {list 0.1 0.2}}} {apply {{history} {error unreachable}}} {{0 0} {2 2} {1 1}}
} -returnCodes error -result {the dc screen gave 2 values for 3 points}

test history-9 {a screened point off the close-and-reopen table fails} -body {
    ::isotau::measure::history_table [dict create values $history_test::larger] dc \
        ::history_test::points ::history_test::full {{0 0} {3 3}}
} -returnCodes error -result {the close-and-reopen table has no value at point 3 3}

test history-10 {of three histories, each that leads somewhere runs in full and the largest is written, in both orders} -body {
    lassign [history_test::run $history_test::smaller [dict create other $history_test::larger dc $history_test::corner]] one report_one
    set calls_one $history_test::calls
    lassign [history_test::run $history_test::smaller [dict create dc $history_test::corner other $history_test::larger]] two report_two
    list [dict get $report_one full] $calls_one [dict get $report_two full] \
        [history_test::same [dict get $one values] [dict get $two values]] \
        [lindex [dict get $one values] 2 2] [lindex [dict get $one values] 0 0] [dict get $report_one transients]
} -result {{reopen other dc} {{points other} {points dc} {full other} {full dc}} {reopen dc other} 1 0.36 0.1 154}

test history-11 {a history that leads nowhere stays at its screen beside one that leads} -body {
    lassign [history_test::run $history_test::larger [dict create other $history_test::smaller dc $history_test::centre]] table report
    list [dict get $report full] $history_test::calls [lindex [dict get $table values] 1 1]
} -result {{reopen dc} {{points other} {points dc} {full dc}} 0.25}

test history-12 {a history that leads the close and reopen but never the largest stays at its screen, in both orders} -body {
    lassign [history_test::run $history_test::smaller [dict create dc $history_test::between other $history_test::larger]] one report_one
    set calls_one $history_test::calls
    lassign [history_test::run $history_test::smaller [dict create other $history_test::larger dc $history_test::between]] two report_two
    list [dict get $report_one full] $calls_one [dict get $report_two full] [lindex [dict get $one values] 1 1] \
        [history_test::same [dict get $one values] $history_test::larger]
} -result {{reopen other} {{points dc} {points other} {full other}} {reopen other} 0.21 1}

test history-13 {two histories tied at the largest value of a point both run in full} -body {
    lassign [history_test::run $history_test::smaller [dict create dc $history_test::corner other $history_test::larger]] table report
    lassign [history_test::run $history_test::smaller [dict create dc $history_test::larger other $history_test::larger]] tied report_tied
    list [dict get $report full] [dict get $report_tied full]
} -result {{reopen dc other} {reopen dc other}}

test history-14 {a lead just past zero at one screened point runs the history in full} -body {
    set nudged $history_test::larger
    lset nudged 2 2 0.330001
    lassign [history_test::run $history_test::larger [dict create dc $nudged]] table report
    list [dict get $report full] [lindex [dict get $table values] 2 2]
} -result {{reopen dc} 0.330001}

# RUNS OF A CONSTRAINT ARC
# A stub stands in for the constraint table runner. Each side state and
# history has its own 3 x 3 table; a screened run returns the listed points
# as one column, and every run is logged with its folder.
namespace eval arc_test {
    variable log {}
    variable base {{0.10 0.20 0.30} {0.11 0.21 0.31} {0.12 0.22 0.33}}
    # added to the base table: side {D 1} lies below {D 0}; the other history
    # leads at the centre alone, the DC start nowhere
    variable shift {{D 0} 0.0 {D 1} -0.05}
    variable lift {reopen {{0 0 0} {0 0 0} {0 0 0}} other {{0 0 0} {0 0.02 0} {0 0 0}} dc {{-0.01 -0.01 -0.01} {-0.01 -0.01 -0.01} {-0.01 -0.01 -0.01}}}

    proc table {side history} {
        variable base
        variable shift
        variable lift
        lmap row $base lift_row [dict get $lift $history] {
            lmap value $row up $lift_row {expr {$value + [dict get $shift $side] + $up}}
        }
    }

    proc runner {ctx arc direction index_1 index_2 folder {only ""}} {
        variable log
        set history [expr {[dict exists $ctx history] ? [dict get $ctx history] : "reopen"}]
        set side [dict get $arc side]
        set values [table $side $history]
        lappend log [list [file tail $folder] $history [llength $only]]
        if {$only eq ""} {
            return [dict create values $values transients 80]
        }
        set positions [expr {[llength [lindex $only 0]] == 2 ? $only : [list $only]}]
        dict create values [lmap position $positions {list [lindex $values {*}$position]}] \
            transients [expr {16 * [llength $positions]}]
    }

    proc run {} {
        variable log {}
        set saved $::isotau::measure::table_runner
        set ::isotau::measure::table_runner ::arc_test::runner
        set ctx [dict create cell latch arcs {group {type latch}}]
        set arc {pin D related_pin GATE_N timing_type setup_rising sides {{D 0} {D 1}}}
        try {
            ::isotau::measure::constraint_sides $ctx $arc rise {0.01 0.5 1.5} {0.01 0.5 1.5} /runs/setup
        } finally {
            set ::isotau::measure::table_runner $saved
        }
    }
}

test arc-runs-1 {two side states under three histories: the larger state is written with its leading history merged} -body {
    set table [arc_test::run]
    list [dict get $table sides chosen] [dict get $table histories full] \
        {*}[lmap position {{1 1} {0 0} {2 2}} {format %.2f [lindex [dict get $table values] {*}$position]}]
} -result {{D 0} {reopen other} 0.23 0.10 0.33}

test arc-runs-2 {every run goes to its own folder, and the transients of all of them are counted} -body {
    set table [arc_test::run]
    list $arc_test::log [dict get $table transients]
} -result {{{side_D0_low reopen 2} {side_D0_high reopen 2} {side_D1_low reopen 2} {side_D1_high reopen 2} {side_D0_full reopen 0} {history_other_screen other 3} {history_dc_screen dc 3} {history_other_full other 0} {side_D1_third reopen 2}} 336}

test arc-runs-3 {a flip-flop's setup runs no other-state history} -body {
    set arc_test::log {}
    set saved $::isotau::measure::table_runner
    set ::isotau::measure::table_runner ::arc_test::runner
    try {
        ::isotau::measure::constraint_histories [dict create cell dff arcs {group {type ff}}] \
            {pin D related_pin CLK timing_type setup_rising side {D 0}} rise {0.01 0.5 1.5} {0.01 0.5 1.5} /runs/setup
    } finally {
        set ::isotau::measure::table_runner $saved
    }
    set arc_test::log
} -result {{setup reopen 0} {history_dc_screen dc 3}}

# STATES THAT HOLD A WRITTEN VALUE
# The check of a written constraint runs every state run in full, and only a
# state whose own table gives the written value there must fail inside it.
namespace eval written_test {
    variable arc {pin DE related_pin CLK timing_type setup_rising sides {{D 0} {D 1}}}
    variable low {{0.10 0.20 0.30} {0.11 0.21 0.31} {0.12 0.22 0.33}}
    variable high {{0.12 0.20 0.31} {0.13 0.25 0.32} {0.14 0.23 0.35}}

    proc result {tables} {
        dict create sides [dict create chosen {D 1} full [dict keys $tables] tables $tables]
    }
}

test written-states-1 {the state that sets the written value binds, the other is judged at it only} -body {
    set result [written_test::result [dict create {D 1} $written_test::high {D 0} $written_test::low]]
    ::isotau::measure::written_states $result $written_test::arc 1 1 0.25
} -result {{D 1} 1 {D 0} 0}

test written-states-2 {the same in the other order of the states} -body {
    set result [written_test::result [dict create {D 0} $written_test::low {D 1} $written_test::high]]
    ::isotau::measure::written_states $result $written_test::arc 1 1 0.25
} -result {{D 0} 0 {D 1} 1}

test written-states-3 {equal states both bind} -body {
    set result [written_test::result [dict create {D 0} $written_test::low {D 1} $written_test::low]]
    ::isotau::measure::written_states $result $written_test::arc 2 2 0.33
} -result {{D 0} 1 {D 1} 1}

test written-states-4 {a written value as the library prints it (10 digits) still binds} -body {
    set result [written_test::result [dict create {D 1} {{0.123456789123}}]]
    ::isotau::measure::written_states $result $written_test::arc 0 0 [format %.10g 0.123456789123]
} -result {{D 1} 1}

test written-states-5 {a written value that no state gives fails} -body {
    set result [written_test::result [dict create {D 1} $written_test::high {D 0} $written_test::low]]
    ::isotau::measure::written_states $result $written_test::arc 1 1 0.26
} -returnCodes error -result "no side state of CLK->DE setup_rising gives the written 0.26 at point 1 1"

test written-states-6 {a state above the written value fails} -body {
    set result [written_test::result [dict create {D 1} $written_test::high {D 0} $written_test::low]]
    ::isotau::measure::written_states $result $written_test::arc 1 1 0.22
} -returnCodes error -result "state {D 1} gives 0.25 at point 1 1, above the written 0.22"

test written-states-7 {a single-state arc without a side report binds its one state} -body {
    ::isotau::measure::written_states {values {}} {pin D related_pin CLK timing_type setup_rising sides {{DE 1}}} 1 1 0.2
} -result {{DE 1} 1}

test written-states-8 {a multi-state arc without a side report fails} -body {
    ::isotau::measure::written_states {values {}} $written_test::arc 1 1 0.2
} -returnCodes error -result "arc CLK->DE setup_rising has 2 side states, but its result has no side report"

test written-states-9 {a side report of an older run without its tables fails} -body {
    ::isotau::measure::written_states {sides {chosen {D 1} full {{D 1}}}} $written_test::arc 1 1 0.2
} -returnCodes error -result "the side report of CLK->DE setup_rising holds no table of its states; characterise it again"

test written-states-10 {a garbled table value fails} -body {
    set result [written_test::result [dict create {D 1} {{0.1 x} {0.2 0.3}}]]
    ::isotau::measure::written_states $result $written_test::arc 0 1 0.2
} -returnCodes error -result "the table of state {D 1} has no value at point 0 1"

test written-states-11 {the side table keeps the own table of every state run in full} -body {
    lassign [sides_test::run [dict create A $sides_test::larger B $sides_test::crossed] {A B}] table report
    list [dict get $report full] [dict get $report tables A] [dict get $report tables B]
} -result [list {A B} $sides_test::larger $sides_test::crossed]

# COMMENTS OF THE WRITTEN STATE

test side-comments-1 {the written state and its lead over each other state, in ps} -body {
    set result {sides {chosen {CLK 0 D 0} leads {{CLK 1 D 0} 0.0031 {CLK 1 D 1} -0.0005} full {{CLK 0 D 0} {CLK 1 D 1}}}}
    ::isotau::measure::side_comments cell_fall $result 1e-9
} -result {{cell_fall: side state CLK=0 D=0 written, leading CLK=1 D=0 by 3.1 ps, CLK=1 D=1 by -0.5 ps at the screened corners; 2 states ran in full and the larger value is written at each point}}

test side-comments-2 {a table of a single-state arc has no comment} -body {
    ::isotau::measure::side_comments rise_constraint {values {}} 1e-9
} -result {}

test side-comments-3 {a side report without its leads fails} -body {
    ::isotau::measure::side_comments fall_constraint {sides {chosen {D 1} full {{D 1}}}} 1e-9
} -returnCodes error -result {the side report of fall_constraint has no leads}

test side-comments-4 {the library time unit scales the lead} -body {
    ::isotau::measure::side_comments fall_constraint {sides {chosen {D 1} leads {{D 0} 33.1} full {{D 1}}}} 1e-12
} -result {{fall_constraint: side state D=1 written, leading D=0 by 33.1 ps at the screened corners}}

cleanupTests
