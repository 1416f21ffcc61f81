package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require isotau::measure

# UNITS
test unit-1 {time unit in ns} -body {
    ::isotau::measure::unit_scale 1ns time
} -match regexp -result {^1e-0?9$}
test unit-2 {capacitive load unit as a pair} -body {
    ::isotau::measure::unit_scale {1.0000000000 pf} capacitance
} -result 1e-12
test unit-3 {garbled unit fails} -body {
    ::isotau::measure::unit_scale 1parsec time
} -returnCodes error -match glob -result {*not a time unit*}
test unit-4 {wrong kind fails} -body {
    ::isotau::measure::unit_scale 1nW time
} -returnCodes error -match glob -result {*not a time unit*}

# MIDPOINTS
test midpoints-1 {every interval gains its arithmetic midpoint} -body {
    ::isotau::measure::midpoints {0.01 0.5 1.5}
} -result {0.01 0.255 0.5 1.0 1.5}

# REFINEMENT
# Dense 5 x 5 tables on the shipped axes {0 2 4}: rows and columns 0, 2, 4 are
# shipped points. A value of 100 everywhere interpolates exactly; one
# midpoint moved just past or just inside the 2.5% margin decides whether its
# interval is kept. Every point is given as measured.
proc flat {value} {
    set table {}
    for {set i 0} {$i < 5} {incr i} {
        set row {}
        for {set j 0} {$j < 5} {incr j} {
            lappend row $value
        }
        lappend table $row
    }
    return $table
}
proc moved {table i j value} {
    lset table $i $j $value
    return $table
}
proc measured {table} {
    set points {}
    set i 0
    foreach row $table {
        set j 0
        foreach value $row {
            dict set points [list $i $j] $value
            incr j
        }
        incr i
    }
    return $points
}
proc refined {args} {
    set tables {}
    set number 0
    foreach table $args {
        dict set tables table[incr number] [measured $table]
    }
    ::isotau::measure::refine {0 2 4} {0 2 4} $tables
}

test refine-1 {flat table keeps the shipped grid} -body {
    refined [flat 100.0]
} -result {{0 2 4} {0 2 4}}
test refine-2 {index_1 midpoint just past 2.5% is added} -body {
    refined [moved [flat 100.0] 3 0 102.6]
} -result {{0 2 3 4} {0 2 4}}
test refine-3 {index_1 midpoint just inside 2.5% is not added} -body {
    refined [moved [flat 100.0] 3 0 102.4]
} -result {{0 2 4} {0 2 4}}
test refine-4 {index_2 midpoint just past 2.5% is added} -body {
    refined [moved [flat 100.0] 4 1 97.4]
} -result {{0 2 4} {0 1 2 4}}
test refine-5 {centre miss adds both axes} -body {
    refined [moved [flat 100.0] 1 3 103.0]
} -result {{0 1 2 4} {0 2 3 4}}
test refine-6 {absolute floor of 1 ps holds for small values} -body {
    # 0.0009 ns off on a 0.01 ns value is 9%, yet under the 0.001 ns floor
    refined [moved [flat 0.01] 1 0 0.0109]
} -result {{0 2 4} {0 2 4}}
test refine-7 {a miss in the second table counts as well} -body {
    refined [flat 100.0] [moved [flat 100.0] 1 2 103.0]
} -result {{0 1 2 4} {0 2 4}}
test refine-8 {a miss in the first table, the second flat} -body {
    refined [moved [flat 100.0] 1 2 103.0] [flat 100.0]
} -result {{0 1 2 4} {0 2 4}}
test refine-9 {shipped axis of one value fails} -body {
    ::isotau::measure::refine {2} {0 2 4} [dict create delay {{0 0} 1.0}]
} -returnCodes error -result {index_1 has 1 shipped values, fewer than 2}
test refine-10 {point off the dense grid fails} -body {
    ::isotau::measure::refine {0 2 4} {0 2 4} [dict create delay [dict set [measured [flat 100.0]] {5 0} 100.0]]
} -returnCodes error -result {delay: point '5 0' is not on the 5 x 5 dense grid}
test refine-11 {linear in both axes with unequal corners needs no point} -body {
    set table {}
    foreach x {0 1 2 3 4} {
        set row {}
        foreach y {0 1 2 3 4} {
            lappend row [expr {10.0 + 3.0 * $x + 7.0 * $y + 0.5 * $x * $y}]
        }
        lappend table $row
    }
    refined $table
} -result {{0 2 4} {0 2 4}}
test written-1 {written tables hold the kept rows and columns} -body {
    set table [moved [flat 100.0] 1 2 103.0]
    set written [::isotau::measure::written {0 2 4} {0 2 4} [dict create delay [measured $table]]]
    list [dict get $written index_1] [dict get $written index_2] [dict get $written delay]
} -result {{0 1.0 2 4} {0 2 4} {{100.0 100.0 100.0} {100.0 103.0 100.0} {100.0 100.0 100.0} {100.0 100.0 100.0}}}

# WINDOWS
test windows-1 {window is linear in load between the probes} -body {
    ::isotau::measure::windows_for {1.0 10.0 3.0 30.0} {1.0 2.0 3.0}
} -result {10.0 20.0 30.0}
test windows-2 {probes in either order give the same windows} -body {
    ::isotau::measure::windows_for {3.0 30.0 1.0 10.0} {1.0 2.0 3.0}
} -result {10.0 20.0 30.0}

# TIMELINE
test timeline-1 {combinational: measured edge follows the window or the settling floor} -body {
    set ctx [dict create span 0.6 init_ramp 1.0]
    set times [::isotau::measure::timeline $ctx {6.0 6.0} {2.0 5.0} 3.0 1]
    list [dict get $times returns] [dict get $times edges] [dict get $times stops]
} -result {{4.0 7.0} {8.0 13.0} {20.0 28.0}}
test timeline-2 {clocked: measured edge follows the settling floor whatever the window} -body {
    set ctx [dict create span 0.6 init_ramp 1.0]
    set times [::isotau::measure::timeline $ctx {6.0 6.0} {2.0 5.0} 3.0]
    list [dict get $times returns] [dict get $times edges] [dict get $times stops]
} -result {{4.0 7.0} {8.0 11.0} {20.0 26.0}}

# MAXIMUM
test max-1 {largest of unequal values in both orders} -body {
    list [::isotau::measure::max_of {1.0 2.0}] [::isotau::measure::max_of {2.0 1.0}]
} -result {2.0 2.0}
test max-2 {empty list fails} -body {
    ::isotau::measure::max_of {}
} -returnCodes error -match glob -result {*empty*}

# LEVELS
test level-1 {logic level other than 0 or 1 fails} -body {
    ::isotau::measure::level {vdd 1.8} X
} -returnCodes error -match glob -result {*neither 0 nor 1*}

test edge-levels-1 {missing store level fails} -body {
    set ctx [dict create arcs [dict create \
        pins {CLK {direction input} D {direction input} Q {direction output}} \
        store {0 {} 1 {D 1}}]]
    set arc {pin Q related_pin CLK edges {rise {related rise before {D 1} state 0}}}
    ::isotau::measure::edge_levels $ctx $arc rise
} -returnCodes error -match glob -result {*store assignment sets no level for D*}
test edge-levels-2 {init and final level of data} -body {
    set ctx [dict create arcs [dict create \
        pins {CLK {direction input} D {direction input} Q {direction output}} \
        store {0 {D 0} 1 {D 1}}]]
    set arc {pin Q related_pin CLK edges {rise {related rise before {D 1} state 0}}}
    ::isotau::measure::edge_levels $ctx $arc rise
} -result {D {0 1}}

# WHEN STRINGS
test when-1 {stored bit named by the output} -body {
    set ctx [dict create arcs [dict create \
        pins {CLK {direction input} D {direction input} Q {direction output function IQ}}]]
    ::isotau::measure::when_text $ctx {CLK 1 D 0 IQ 1}
} -result {CLK&!D&Q}
test when-2 {inverted output} -body {
    set ctx [dict create arcs [dict create \
        pins {CLK {direction input} Q_N {direction output function IQ_N}}]]
    ::isotau::measure::when_text $ctx {CLK 0 IQ 1}
} -result {!CLK&!Q_N}

# RESULT FILES
test result-1 {written result reads back} -body {
    set file [makeFile {} result.tcl]
    ::isotau::measure::write_result $file {a 1 b {2 3}}
    ::isotau::measure::read_result $file
} -result {a 1 b {2 3}}
test result-2 {garbled result fails} -body {
    set file [makeFile "set result \{a 1" garbled.tcl]
    ::isotau::measure::read_result $file
} -returnCodes error -match glob -result {*does not hold a result*}
test result-3 {missing result fails} -body {
    ::isotau::measure::read_result /nonexistent/result.tcl
} -returnCodes error -match glob -result {*no result file*}

# SENSITISE JUDGEMENT
# 10% of 1.8 V is 0.18 V on either rail.
test sensitised-1 {rising output within the limit at both ends} -body {
    ::isotau::measure::sensitised 1.8 1.8 0.17 1.63
} -result 1
test sensitised-2 {final level just past the limit} -body {
    ::isotau::measure::sensitised 1.8 1.8 0.0 1.61
} -result 0
test sensitised-3 {start level just past the limit} -body {
    ::isotau::measure::sensitised 1.8 1.8 0.19 1.8
} -result 0
test sensitised-4 {falling output, final level just past the limit} -body {
    ::isotau::measure::sensitised 1.8 0.0 1.8 0.19
} -result 0
test sensitised-5 {output that never moves fails} -body {
    ::isotau::measure::sensitised 1.8 0.0 0.0 0.0
} -result 0

# SETTLED POINTS
# 5% of 1.8 V is 0.09 V.
test settled-1 {just inside 5%} -body {
    ::isotau::measure::settled 1.8 1.8 1.711
} -result 1
test settled-2 {just past 5%} -body {
    ::isotau::measure::settled 1.8 1.8 1.709
} -result 0
test settled-3 {falling output just past 5%} -body {
    ::isotau::measure::settled 1.8 0.0 0.091
} -result 0

cleanupTests

# ANALYSIS NAMES
set latch_pins {cell latch pins {D {} GATE_N {} Q {}}}
test analysis-parts-1 {pins with underscores are matched against the cell's own} -body {
    list [::isotau::measure::analysis_parts $latch_pins delay_GATE_N_Q_rise] \
        [::isotau::measure::analysis_parts $latch_pins meta_GATE_N_D_fall_reltol] \
        [::isotau::measure::analysis_parts $latch_pins pulse_GATE_N_low] \
        [::isotau::measure::analysis_parts $latch_pins leakage]
} -result {{delay GATE_N Q rise} {meta GATE_N D fall reltol} {pulse GATE_N low} leakage}
test analysis-parts-2 {the longer of two pins that share a prefix wins where both parse} -body {
    ::isotau::measure::analysis_parts {cell c pins {GATE {} GATE_N {} N {} Q {}}} delay_GATE_N_Q_rise
} -result {delay GATE_N Q rise}
test analysis-parts-3 {a prefix pin is taken where the longer name leaves no parse} -body {
    ::isotau::measure::analysis_parts {cell c pins {GATE {} GATE_N {} Q {}}} delay_GATE_Q_fall
} -result {delay GATE Q fall}
test analysis-parts-4 {a name of no pin fails} -body {
    ::isotau::measure::analysis_parts $latch_pins delay_CLK_Q_rise
} -returnCodes error -result {analysis delay_CLK_Q_rise does not name 2 pins of latch followed by its settings}
test analysis-parts-5 {a name with no settings after its pins fails} -body {
    ::isotau::measure::analysis_parts $latch_pins delay_GATE_N_Q
} -returnCodes error -match glob -result {*does not name 2 pins*}
