package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
if {[lsearch $auto_path [file join $root lib]] < 0} {
    lappend auto_path [file join $root lib]
}
package require isotau::report

set scratch [file join [temporaryDirectory] report]
file delete -force $scratch
file mkdir $scratch
set fixture [file join $root tests cases reference_format.csv]

# Rows of one table, each kit entry 100 ps and own entry off by the given percent
proc rows {cell timing_type table errors {arc CLK-Q}} {
    set rows {}
    set index 0
    foreach error $errors {
        lappend rows [join [list $cell $arc $timing_type $table "0 $index" [expr {100 + $error}] 100] ,]
        incr index
    }
    return $rows
}

proc csv {name rows {header cell,arc,timing_type,table,index,own_ps,kit_ps}} {
    set path [file join $::scratch $name.csv]
    set channel [open $path w]
    puts $channel $header
    foreach row $rows {
        puts $channel $row
    }
    close $channel
    return $path
}

proc cell_rows {cell rise fall} {
    concat [rows $cell rising_edge cell_rise $rise] [rows $cell rising_edge cell_fall $fall]
}

# MEDIAN

test report-median-1 {odd and even counts} -body {
    list [isotau::report::median {3 1 2}] [isotau::report::median {8 2 6 4}] [isotau::report::median {5}]
} -result {2 5.0 5}

test report-median-2 {no values} -body {
    isotau::report::median {}
} -returnCodes error -result {report: median of no values}

# SIGNOFF'S LAYOUT

test report-fixture-1 {a file in signoff's layout with CRLF line ends} -body {
    isotau::report::clock_to_q $fixture
} -result {cell_x {rise {median 2.0 count 3} fall {median 4.5 count 2}}}

test report-fixture-2 {the gate passes it and prints a line for each edge} -body {
    isotau::report::gate $fixture 10
    return
} -output {pass cell_x rise clock to output median 2.00% of 3 entries (limit 10%)
pass cell_x fall clock to output median 4.50% of 2 entries (limit 10%)
}

# ONLY CLOCK TO OUTPUT DELAYS COUNT

# Clock to Q at 27 to 29% (rise) and 37 to 39% (fall), slews at 10 to 22%, so the median of all
# 16 delay and slew entries is (22 + 27) / 2 = 24.5%
set plain [concat \
    [rows cell_a rising_edge cell_rise {27 28 28 29}] \
    [rows cell_a rising_edge cell_fall {37 38 38 39}] \
    [rows cell_a rising_edge rise_transition {10 15 20 22}] \
    [rows cell_a rising_edge fall_transition {10 15 20 22}]]

test report-dr3-1 {the pooled median of delays and slews is 24.5%} -body {
    set errors {}
    foreach row $plain {
        lassign [split $row ,] cell arc type table index own kit
        lappend errors [expr {100.0 * abs($own - $kit) / $kit}]
    }
    isotau::report::median $errors
} -result 24.5

test report-dr3-2 {clock to Q medians of 28% and 38% fail the gate at 10%} -body {
    isotau::report::gate [csv plain $plain] 10
} -returnCodes error -output {FAIL cell_a rise clock to output median 28.00% of 4 entries (limit 10%)
FAIL cell_a fall clock to output median 38.00% of 4 entries (limit 10%)
} -match glob -result {report: clock to output median above 10% in */plain.csv: cell_a fall 38.00%, cell_a rise 28.00%}

test report-dr3-3 {and fail a 25% bound that the pooled median would pass} -body {
    isotau::report::gate [csv plain $plain] 25
} -returnCodes error -output * -match glob -result {report: clock to output median above 25% in */plain.csv: cell_a fall 38.00%, cell_a rise 28.00%}

test report-filter-1 {constraints, slews and combinational arcs are left out} -body {
    set rows [concat [cell_rows cell_a {1 2 3} {4 5 6}] \
        [rows cell_a combinational cell_rise {50 50 50 50} D-Q] \
        [rows cell_a setup_rising rise_constraint {50 50 50} CLK-D] \
        [rows cell_a rising_edge rise_transition {50 50 50}]]
    isotau::report::clock_to_q [csv filter $rows]
} -result {cell_a {rise {median 2.0 count 3} fall {median 5.0 count 3}}}

test report-filter-2 {falling_edge arcs count, and an own value below the kit counts by its size} -body {
    set rows [concat [rows cell_l falling_edge cell_rise {-4 -6}] [rows cell_l falling_edge cell_fall {3}]]
    isotau::report::clock_to_q [csv latch $rows]
} -result {cell_l {rise {median 5.0 count 2} fall {median 3.0 count 1}}}

# LIMIT

test report-limit-1 {exactly at the limit passes} -body {
    isotau::report::gate [csv at [cell_rows cell_a {9 10 11} {0 10 20}]] 10
    return
} -output * -match glob -result {}

test report-limit-2 {just past the limit fails} -body {
    isotau::report::gate [csv past [cell_rows cell_a {9 10.01 11} {0 10 20}]] 10
} -returnCodes error -output * -match glob -result {report: clock to output median above 10% in */past.csv: cell_a rise 10.01%}

test report-limit-3 {a limit that is not a number} -body {
    isotau::report::gate $fixture ten
} -returnCodes error -result {report: limit 'ten' is not a percentage}

# WORST OF TWO CELLS

set good [cell_rows cell_a {4 5 6} {4 5 6}]
set bad [cell_rows cell_b {11 12 13} {1 2 3}]
set worse [cell_rows cell_c {14 15 16} {1 2 3}]

test report-worst-1 {the failing cell is named, listed second} -body {
    isotau::report::gate [csv order_1 [concat $good $bad]] 10
} -returnCodes error -output * -match glob -result {report: clock to output median above 10% in */order_1.csv: cell_b rise 12.00%}

test report-worst-2 {the failing cell is named, listed first} -body {
    isotau::report::gate [csv order_2 [concat $bad $good]] 10
} -returnCodes error -output * -match glob -result {report: clock to output median above 10% in */order_2.csv: cell_b rise 12.00%}

test report-worst-3 {two failing cells, worst first, in one order} -body {
    isotau::report::gate [csv order_3 [concat $bad $worse]] 10
} -returnCodes error -output * -match glob -result {report: * cell_c rise 15.00%, cell_b rise 12.00%}

test report-worst-4 {two failing cells, worst first, in the other order} -body {
    isotau::report::gate [csv order_4 [concat $worse $bad]] 10
} -returnCodes error -output * -match glob -result {report: * cell_c rise 15.00%, cell_b rise 12.00%}

# MISSING AND GARBLED INPUT

test report-garbled-1 {own value that is not a number} -body {
    set rows [cell_rows cell_a {1 2 3} {1 2 3}]
    lset rows 1 [string map {,102, ,1o2,} [lindex $rows 1]]
    isotau::report::gate [csv letter $rows] 10
} -returnCodes error -match glob -result {report: */letter.csv line 3 own_ps '1o2' is not a number}

test report-garbled-2 {row with a missing field} -body {
    set rows [cell_rows cell_a {1 2 3} {1 2 3}]
    lappend rows "cell_a,CLK-Q,rising_edge,cell_rise,0 9,101"
    isotau::report::clock_to_q [csv short $rows]
} -returnCodes error -match glob -result {report: */short.csv line 8 does not have the 7 columns of the header}

test report-garbled-3 {empty row} -body {
    set rows [cell_rows cell_a {1 2 3} {1 2 3}]
    set rows [linsert $rows 1 ""]
    isotau::report::clock_to_q [csv blank $rows]
} -returnCodes error -match glob -result {report: */blank.csv line 3 is empty}

test report-garbled-4 {kit delay of zero} -body {
    set rows [cell_rows cell_a {1 2 3} {1 2 3}]
    lappend rows "cell_a,CLK-Q,rising_edge,cell_fall,0 9,1,0"
    isotau::report::clock_to_q [csv zero $rows]
} -returnCodes error -match glob -result {report: */zero.csv line 8 kit delay 0 ps is not positive}

test report-missing-1 {missing column} -body {
    isotau::report::clock_to_q [csv nokit {a,CLK-Q,rising_edge,cell_rise,0 0,1} cell,arc,timing_type,table,index,own_ps]
} -returnCodes error -match glob -result {report: */nokit.csv line 1 has column kit_ps 0 times, not once}

test report-missing-2 {missing file} -body {
    isotau::report::gate [file join $scratch none.csv] 10
} -returnCodes error -match glob -result {report: cannot read */none.csv}

test report-missing-3 {header without rows} -body {
    isotau::report::clock_to_q [csv headonly {}]
} -returnCodes error -match glob -result {report: */headonly.csv has no rows}

test report-missing-4 {a cell with no clock to output delay entries} -body {
    set rows [concat [cell_rows cell_a {1 2 3} {1 2 3}] [rows cell_d rising_edge rise_transition {1 2}]]
    isotau::report::gate [csv nodelay $rows] 10
} -returnCodes error -match glob -result {report: */nodelay.csv has no clock to output rise delay entries for cell_d}

test report-missing-5 {a cell with one edge only} -body {
    isotau::report::clock_to_q [csv oneedge [rows cell_a rising_edge cell_rise {1 2 3}]]
} -returnCodes error -match glob -result {report: */oneedge.csv has no clock to output fall delay entries for cell_a}

file delete -force $scratch
# CELLS THAT MUST APPEAR

test report-cells-1 {a characterised cell missing from the file fails} -body {
    isotau::report::gate $fixture 10 {cell_x cell_y}
} -returnCodes error -output * -match glob -result {report: * has no clock to output delay entries for cell_y}

test report-cells-2 {a characterised cell present passes} -body {
    isotau::report::gate $fixture 10 {cell_x}
    return
} -output * -match glob -result {}

# SIGNOFF SUMMARY

test report-summary-1 {verdict, figures, checks and arcs items} -body {
    set text [isotau::report::summary [file join $root tests cases signoff_report.json] $fixture "a test run"]
    list [string match "*Verdict: SIGNOFF OPEN*" $text] \
        [string match "*| kit_median_error_tt_025C_1v80_extracted_pct | 2.5 |*" $text] \
        [string match "*| arcs | fail | 1 | 1 |*" $text] \
        [string match "*| cell_x/tt/leakage/mean | fail | made-up / text |*" $text] \
        [string match "*| cell_x | fall | 4.50 | 2 |*" $text]
} -result {1 1 1 1 1}

test report-summary-2 {a report without the arcs check fails} -body {
    file mkdir $scratch
    set file [file join $scratch no_arcs.json]
    set channel [open $file w]
    puts $channel {{"verdict": "PASS", "figures": {}, "checks": {"liberty": {"status": "pass", "items": []}}}}
    close $channel
    isotau::report::summary $file $fixture "a test run"
} -returnCodes error -result "report: [file join $scratch no_arcs.json] has no arcs check"

test report-summary-3 {a garbled report fails} -body {
    file mkdir $scratch
    set file [file join $scratch garbled.json]
    set channel [open $file w]
    puts $channel "\{\"verdict\": \"PASS\", \"figures\": "
    close $channel
    isotau::report::summary $file $fixture "a test run"
} -returnCodes error -match glob -result {report: * is not JSON*}

test report-summary-4 {a missing report fails} -body {
    isotau::report::summary [file join $scratch none.json] $fixture "a test run"
} -returnCodes error -match glob -result {report: cannot read *}

test report-summary-5 {the report names the JSON file that it read} -body {
    set text [isotau::report::summary [file join $root tests cases signoff_report.json] $fixture "a test run"]
    string match "*from [file join $root tests cases signoff_report.json] of a test run.*" $text
} -result 1

# SIDE STATES

proc side_entry {report} {
    dict create cell cell_x analysis delay_R_Q_fall unit 1000.0 report $report
}

test report-sides-1 {the written state, its leads, the third point and the states run in full} -body {
    set report {screen {{C 0 D 1} {0.20 0.90} {C 1 D 1} {0.18 0.85}} chosen {C 0 D 1}
        leads {{C 1 D 1} 0.02} confirm {{C 1 D 1} 0.41} full {{C 0 D 1}}}
    lrange [isotau::report::side_lines [list [side_entry $report]]] 2 end
} -result [list "| cell | table | written state | lead over (ps) | third point (ps) | run in full |" "|---|---|---|---|---|---|" \
    "| cell_x | delay_R_Q_fall | C=0 D=1 | C=1 D=1 20.0 | C=1 D=1 410.0 | C=0 D=1 |"]

test report-sides-2 {every state in full leaves no third point} -body {
    set report {screen {} chosen {C 0} leads {{C 1} -0.003} confirm {} full {{C 0} {C 1}}}
    lindex [isotau::report::side_lines [list [side_entry $report]]] end
} -result "| cell_x | delay_R_Q_fall | C=0 | C=1 -3.0 | none (every state ran in full) | C=0, C=1 |"

test report-sides-3 {a side report without its choice fails} -body {
    isotau::report::side_lines [list [side_entry {leads {} confirm {} full {}}]]
} -returnCodes error -result "report: side report of cell_x delay_R_Q_fall has no chosen"

test report-sides-4 {an entry without its unit fails} -body {
    isotau::report::side_lines [list [dict create cell cell_x analysis a report {}]]
} -returnCodes error -result "report: side-state entry has no unit"

test report-sides-5 {the summary carries the side states} -body {
    set report {screen {} chosen {C 0} leads {{C 1} 0.001} confirm {{C 1} 0.2} full {{C 0}}}
    set text [isotau::report::summary [file join $root tests cases signoff_report.json] $fixture "a test run" \
        [list [side_entry $report]]]
    string match "*| cell_x | delay_R_Q_fall | C=0 | C=1 1.0 | C=1 200.0 | C=0 |*" $text
} -result 1

# REFUSED BACK-EDGE FITS

proc pending_file {text} {
    file mkdir $::scratch
    set file [file join $::scratch pending]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

test report-refused-1 {a refusal that the pending list names gives the sentence} -body {
    set pending [pending_file "isotau:mtbf:cell_x    the back edge decides the state\n"]
    isotau::report::mtbf_refused $pending cell_x tt {fall {0 points at or above the threshold}}
} -result {the back-edge fit is refused (fall: 0 points at or above the threshold), so no MTBF is reported; signoff/pending lists isotau:mtbf:cell_x}

test report-refused-2 {a refusal that the pending list does not name fails} -body {
    set pending [pending_file "isotau:mtbf:cell_y    another cell\n"]
    isotau::report::mtbf_refused $pending cell_x tt {rise {no log tail} fall {too few points}}
} -returnCodes error -result {cell_x at tt: the back-edge fit is refused (rise: no log tail; fall: too few points), and signoff/pending does not list isotau:mtbf:cell_x}

test report-refused-3 {a row whose key only begins with the cell's key does not count} -body {
    set pending [pending_file "isotau:mtbf:cell_x_2    another cell\n"]
    isotau::report::mtbf_refused $pending cell_x tt {fall {too few points}}
} -returnCodes error -match glob -result {*does not list isotau:mtbf:cell_x}

test report-refused-4 {a missing pending list fails} -body {
    isotau::report::mtbf_refused [file join $scratch no_pending] cell_x tt {fall {too few points}}
} -returnCodes error -match glob -result {cannot read the pending list *}

test report-refused-5 {no refusal to report fails} -body {
    isotau::report::mtbf_refused [pending_file ""] cell_x tt {}
} -returnCodes error -result {report: no refused back-edge fit of cell_x to report}

test report-window-1 {checks that pass on a cell that is not listed pass} -body {
    isotau::report::mtbf_window_verdict [pending_file "isotau:mtbf:cell_y    another cell\n"] cell_x {}
} -result pass

test report-window-2 {a miss on a listed cell is reported as listed} -body {
    isotau::report::mtbf_window_verdict [pending_file "isotau:mtbf:cell_x    the back edge decides\n"] cell_x {{window of cell_x: factor 2.650}}
} -result listed

test report-window-3 {a miss on a cell that is not listed fails} -body {
    isotau::report::mtbf_window_verdict [pending_file ""] cell_x {{window of cell_x: factor 2.650}}
} -returnCodes error -result "1 window or synchronizer checks fail:\nwindow of cell_x: factor 2.650"

test report-window-4 {a listed row under which every check passes fails} -body {
    isotau::report::mtbf_window_verdict [pending_file "isotau:mtbf:cell_x    the back edge decides\n"] cell_x {}
} -returnCodes error -result {signoff/pending lists isotau:mtbf:cell_x, but every window and synchronizer check of cell_x passes; drop the row}

test report-window-5 {a missing pending list fails} -body {
    isotau::report::mtbf_window_verdict [file join $scratch no_pending] cell_x {}
} -returnCodes error -match glob -result {cannot read the pending list *}

# MTBF REPORT
# The figure to design with is the two-piece model's when every check passed
# and the formula's otherwise. The two differ in every row, so a swapped
# column shows.
proc mtbf_figures {design} {
    set slave {t_knee 0.5e-9 tau_slave 64e-12 t_stall 4e-12 first 15.5 last 18.0 count 11}
    set fit {first 12.5 last 16.0 count 8 worst_residual 1.4e-12}
    set moves {step {move_pct 0.02} reltol {move_pct -0.01}}
    set entry [dict create fit $fit slave $slave nominal 320e-12 moves $moves]
    dict create cell cell_x corner tt run "a test" picture meta.png slew 30e-12 load 1.8e-15 \
        meta [dict create pin D directions [dict create rise $entry fall $entry]] \
        local {rise {60e-12 70e-12} fall {60e-12 70e-12}} \
        models {rise {tau_master 70e-12} fall {tau_master 63e-12}} windows {rise 0.6e-9 fall 1.6e-9} \
        checks {} syncs {} Tw 2.2e-9 setup 116e-12 tcq 320e-12 design $design \
        rows {{fc 100e6 fd 10e6 flops 2 S 9.88e-9 exponent 148.0 direction rise mtbf 7e57
               master_exponent 141.0 master_mtbf 3e54}}
}
proc design_column {design} {
    set text [isotau::report::mtbf_text [mtbf_figures $design]]
    set row [lsearch -inline [split $text \n] "| 100 |*"]
    list [lindex [split $row |] 10] [regexp {so the two-piece model's figure is the one to design with} $text] \
        [regexp {so the figure to design with is the specification's formula} $text]
}
test report-design-1 {only the two-piece model holds: its figure} -body {
    design_column model
} -result {{ 7e+57 } 1 0}
test report-design-2 {only the formula holds: its figure} -body {
    design_column formula
} -result {{ 3e+54 } 0 1}
test report-design-3 {both hold: the smaller, here the formula's} -body {
    design_column smaller
} -result {{ 3e+54 } 0 0}
test report-design-4 {both hold: the smaller, here the two-piece model's} -body {
    set figures [mtbf_figures smaller]
    dict set figures rows [list [dict merge [lindex [dict get $figures rows] 0] {mtbf 2e50}]]
    set row [lsearch -inline [split [isotau::report::mtbf_text $figures] \n] "| 100 |*"]
    lindex [split $row |] 10
} -result { 2e+50 }
test report-design-5 {neither holds: no figure} -body {
    design_column none
} -result {{ none } 0 0}
test report-design-6 {an unknown choice fails} -body {
    design_column both
} -returnCodes error -match glob -result {report: figure to design with 'both' is none of *}
test report-uncounted-1 {a window that could not be counted is a failed row with its reason} -body {
    set figures [mtbf_figures formula]
    dict set figures checks [list {direction rise clock high high 0.5e-9 S 895e-12 predicted 1e-15
        reason {offset -9.75e-16 s at the end of the window grid is unresolved} pass 0}]
    lsearch -inline [split [isotau::report::mtbf_text $figures] \n] "| D rise | high 0.5 ns |*"
} -result {| D rise | high 0.5 ns | 895.0 | 1e-15 | not counted: offset -9.75e-16 s at the end of the window grid is unresolved | | | | fail |}
test report-unjudged-1 {a synchronizer that could not be judged is a failed row with its reason} -body {
    set figures [mtbf_figures formula]
    dict set figures syncs [list {direction fall reason {mtbf: the synchronizer windows lie on both sides of the balance point}}]
    lsearch -inline [split [isotau::report::mtbf_text $figures] \n] "| D fall | not judged*"
} -result {| D fall | not judged: mtbf: the synchronizer windows lie on both sides of the balance point | | | | | | fail | | | fail |}
test report-design-7 {the choice from the misses} -body {
    list [isotau::report::mtbf_design {} {}] [isotau::report::mtbf_design {window} {}] \
        [isotau::report::mtbf_design {} {formula}] [isotau::report::mtbf_design {window} {formula}]
} -result {smaller formula model none}

cleanupTests
