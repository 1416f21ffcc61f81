package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require isotau::measure

# SYNTHETIC JUDGEMENT
# A trial passes when its offset is at or past the boundary, as a setup or
# hold trial does with the data earlier or later than the criterion.
namespace eval search_test {
    variable boundary 0
    variable calls {}

    proc judge {offset reference} {
        variable boundary
        variable calls
        lappend calls [list $offset $reference]
        expr {$offset >= $boundary}
    }

    # Search of one point with the boundary at B (s).
    proc run {b plan {found ""}} {
        variable boundary
        variable calls
        variable earlier
        set boundary $b
        set calls {}
        if {$found eq "" && [dict get $plan left] >= 0} {
            set found [list $earlier]
        }
        ::isotau::measure::search_point $plan $found ::search_test::judge
    }

    # A plan predicted from one earlier point whose value is PREDICTED
    proc plan {predicted half {reference 0} {far 5e-9}} {
        variable earlier $predicted
        ::isotau::measure::plan $far [expr {-$far}] reference $reference left 0 half $half
    }

    # Least passing offset within the 1 ps stop width above the boundary
    proc within_stop {result b} {
        set value [dict get $result value]
        expr {$value >= $b && $value - $b <= 1e-12 && $b > [dict get $result low]}
    }

    proc pick {result keys} {
        lmap key $keys {dict get $result $key}
    }
}

# FULL BRACKET
test search-1.0 {first point: reference, near end, then 14 halvings of 10.23 ns} -body {
    set plan [::isotau::measure::plan 5.1173e-9 -5.1173e-9 full 1 near_first 1]
    set result [search_test::run 7.37e-11 $plan]
    list [search_test::pick $result {transients doublings fallback}] [search_test::within_stop $result 7.37e-11] \
        [lindex $search_test::calls 0] [lindex $search_test::calls 1 0]
} -result {{16 0 0} 1 {5.1173e-9 1} -5.1173e-9}

test search-1.1 {failing reference stops the point} -body {
    set plan [::isotau::measure::plan 1e-10 -1e-10 full 1 near_first 1]
    search_test::run 2e-10 $plan
} -returnCodes error -match glob -result {the reference run at 1e-10 s fails}

test search-1.2 {near end that passes holds no boundary} -body {
    set plan [::isotau::measure::plan 1e-10 -1e-10 full 1 near_first 1]
    search_test::run -2e-10 $plan
} -returnCodes error -match glob -result {*near end of the bracket (-1e-10 s) passes as well*}

# SEEDED BRACKET
test search-2.0 {prediction that straddles: two ends, then 6 halvings of 64 ps} -body {
    set result [search_test::run 1e-10 [search_test::plan 1.01e-10 32e-12]]
    list [search_test::pick $result {transients doublings fallback}] [search_test::within_stop $result 1e-10]
} -result {{8 0 0} 1}

test search-2.1 {the same point with its reference first costs one more} -body {
    set result [search_test::run 1e-10 [search_test::plan 1.01e-10 32e-12 1]]
    list [search_test::pick $result {transients doublings}] [lindex $search_test::calls 0]
} -result {{9 0} {5e-9 1}}

test search-2.2 {prediction 200 ps late doubles twice downward} -body {
    set result [search_test::run 1e-10 [search_test::plan 3e-10 32e-12]]
    list [search_test::pick $result {transients doublings fallback}] [search_test::within_stop $result 1e-10]
} -result {{12 2 0} 1}

test search-2.3 {prediction 200 ps early doubles twice upward} -body {
    set result [search_test::run 1e-10 [search_test::plan -1e-10 32e-12]]
    list [search_test::pick $result {transients doublings fallback}] [search_test::within_stop $result 1e-10]
} -result {{11 2 0} 1}

test search-2.4 {just past 6 doublings falls back to the full bracket} -body {
    set result [search_test::run 1e-10 [search_test::plan 6.07e-10 2e-12]]
    set near [lsearch -exact -index 0 $search_test::calls -5e-9]
    list [search_test::pick $result {doublings fallback}] [search_test::within_stop $result 1e-10] [expr {$near > 0}]
} -result {{7 1} 1 1}

test search-2.5 {just inside, the sixth doubling straddles} -body {
    set result [search_test::run 1e-10 [search_test::plan 6.05e-10 2e-12]]
    list [search_test::pick $result {doublings fallback}] [search_test::within_stop $result 1e-10]
} -result {{6 0} 1}

test search-2.6 {bracket clamped at its own far end} -body {
    set result [search_test::run 9.9e-11 [search_test::plan 9.5e-11 32e-12 0 1e-10]]
    list [lindex $search_test::calls 0 0] [search_test::within_stop $result 9.9e-11]
} -result {1e-10 1}

test search-2.7 {a boundary past the far end is never written} -body {
    search_test::run 2e-10 [search_test::plan 9.5e-11 32e-12 0 1e-10]
} -returnCodes error -match glob -result {the search ended at 1e-10 s, which no trial judged a pass}

# PLANS
test search-3.0 {plans of a 3 x 3 table: neighbours, half widths and references} -body {
    set plans [::isotau::measure::table_plans 3 {5e-9 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9} 0]
    lmap plan $plans {
        list [dict get $plan reference] [dict get $plan full] [dict get $plan left] [dict get $plan up] \
            [dict get $plan corner] [dict get $plan half]
    }
} -result {{1 1 -1 -1 -1 0} {0 0 0 -1 -1 16e-12} {0 0 1 -1 -1 16e-12} {1 0 0 -1 -1 16e-12} {0 0 3 1 0 1e-12} {0 0 4 2 1 1e-12} {1 0 3 -1 -1 16e-12} {0 0 6 4 3 1e-12} {0 0 7 5 4 1e-12}}

test search-3.1 {prediction from the plane through three neighbours} -body {
    set plans [::isotau::measure::table_plans 3 {5e-9 1e-9 1e-9 1e-9 1e-9 1e-9} 0]
    set found {1e-10 2e-10 3e-10 1.5e-10 2.6e-10}
    list [format %.4g [::isotau::measure::predicted [lindex $plans 4] [lrange $found 0 3]]] \
        [format %.4g [::isotau::measure::predicted [lindex $plans 5] $found]] \
        [format %.4g [::isotau::measure::predicted [lindex $plans 3] [lrange $found 0 2]]]
} -result {2.5e-10 3.6e-10 1e-10}

test search-3.2 {latch setup: every point runs its reference} -body {
    lmap plan [::isotau::measure::table_plans 3 {5e-9 1e-9 1e-9} 1] {dict get $plan reference}
} -result {1 1 1}

test search-3.3 {a prediction needs its neighbours' values} -body {
    set plans [::isotau::measure::table_plans 3 {5e-9 1e-9 1e-9 1e-9 1e-9} 0]
    ::isotau::measure::predicted [lindex $plans 4] {1 2 3}
} -returnCodes error -result {point predicted from point 3, which has no value yet}

test search-3.4 {pulse plans: the second point from the first, later ones from the same stored value} -body {
    set plans [::isotau::measure::pulse_plans {3e-9 1e-9 1e-9 1e-9} {2e-11 2e-11 8e-10 8e-10}]
    lmap plan $plans {list [dict get $plan full] [dict get $plan left] [dict get $plan near_ok]}
} -result {{1 -1 1} {0 0 1} {0 0 1} {0 1 1}}

test search-3.4.1 {pulse plans of one point a slew: each point from the slew before} -body {
    set plans [::isotau::measure::pulse_plans {3e-9 1e-9 1e-9 1e-9} {2e-11 2e-11 8e-10 8e-10} 1]
    lmap plan $plans {list [dict get $plan full] [dict get $plan left] [dict get $plan near_ok]}
} -result {{1 -1 1} {0 0 1} {0 1 1} {0 2 1}}

test search-3.5 {pulse: a narrowest pulse that passes is the answer} -body {
    set plan [lindex [::isotau::measure::pulse_plans {3e-9 1e-9} {2e-11 8e-10}] 1]
    search_test::pick [search_test::run 5e-10 $plan {2e-10}] {value transients near_passed}
} -result {8e-10 2 1}

test search-3.6 {pulse: a failing narrowest pulse makes it the known low end} -body {
    set plan [lindex [::isotau::measure::pulse_plans {3e-9 1e-9} {2e-11 2e-11}] 1]
    set result [search_test::run 3.1e-11 $plan {3e-11}]
    list [search_test::pick $result {transients near_passed}] [search_test::within_stop $result 3.1e-11] \
        [lmap call [lrange $search_test::calls 0 2] {format %.4g [lindex $call 0]}]
} -result {{8 0} 1 {1e-09 2e-11 4.6e-11}}

# REPLAY
namespace eval search_test {
    # Trials and verdicts as the deck would print them for one search
    proc recorded {b plan} {
        variable calls
        run $b $plan
        set trials {}
        set passed {}
        foreach call $calls {
            lappend trials [dict create offset [lindex $call 0]]
            lappend passed [expr {[lindex $call 0] >= $b}]
        }
        list $trials $passed
    }
}

test search-4.0 {replay of the deck's own trials gives the value} -body {
    set plan [search_test::plan 3e-10 32e-12]
    lassign [search_test::recorded 1e-10 $plan] trials passed
    set result [::isotau::measure::search_replay $plan [list $search_test::earlier] $trials $passed {point 4}]
    list [dict get $result transients] [search_test::within_stop $result 1e-10]
} -result {12 1}

test search-4.1 {a trial off the planned offset names the trial} -body {
    set plan [search_test::plan 3e-10 32e-12]
    lassign [search_test::recorded 1e-10 $plan] trials passed
    lset trials 3 [dict create offset 1.7e-10]
    ::isotau::measure::search_replay $plan [list $search_test::earlier] $trials $passed {point 4}
} -returnCodes error -match glob -result {point 4: trial 3 ran at 1.7e-10 s where the search gives *}

test search-4.2 {a run that stops early fails} -body {
    set plan [search_test::plan 3e-10 32e-12]
    lassign [search_test::recorded 1e-10 $plan] trials passed
    ::isotau::measure::search_replay $plan [list $search_test::earlier] [lrange $trials 0 end-1] $passed {point 4}
} -returnCodes error -match glob -result {point 4: the run stopped after 11 trials, before the search ended}

test search-4.3 {trials past the end of the search fail} -body {
    set plan [search_test::plan 3e-10 32e-12]
    lassign [search_test::recorded 1e-10 $plan] trials passed
    lappend trials [dict create offset 1e-10]
    lappend passed 1
    ::isotau::measure::search_replay $plan [list $search_test::earlier] $trials $passed {point 4}
} -returnCodes error -result {point 4: the deck ran 13 trials where the search takes 12}

# CHOICE OF PREDICTION
# The rule in search_plan was chosen by counting transients on the eight
# setup and hold tables that full-bracket bisection wrote for dfxtp_1 and
# dlxtn_1 at tt, with each table's own values as the boundary. The counts
# of the rule and of the alternatives stay here, so a change of rule shows.
namespace eval search_test {
    variable tables {}
    set channel [open [file join $::root tests fixtures constraint_tables tt_7ea2529.txt]]
    foreach line [split [read $channel] \n] {
        if {$line ne "" && ![string match #* $line]} {
            lappend tables $line
        }
    }
    close $channel

    # Plan of point K under RULE: chosen (search_plan), neighbour (left or
    # upper neighbour everywhere) or slope (linear along the data slew axis
    # from the two left neighbours where they exist, else the chosen rule).
    proc rule_plan {rule k ncol found index_2 reference {inside 1e-12} {edge 16e-12}} {
        set ::isotau::measure::seed_half_inside $inside
        set ::isotau::measure::seed_half_edge $edge
        set fars [lrepeat [expr {$k + 1}] 5.1173e-9]
        set plan [lindex [::isotau::measure::table_plans $ncol $fars 0] $k]
        dict set plan reference $reference
        set column [expr {$k % $ncol}]
        if {$k > 0 && $rule eq "neighbour"} {
            set plan [dict merge $plan [dict create left [expr {$column > 0 ? $k - 1 : $k - $ncol}] \
                up -1 corner -1 half $edge]]
        }
        if {$rule eq "slope" && $column > 1} {
            set left [lindex $found $k-1]
            set before [lindex $found $k-2]
            set step [expr {([lindex $index_2 $column] - [lindex $index_2 $column-1])
                / ([lindex $index_2 $column-1] - [lindex $index_2 $column-2])}]
            set plan [dict merge $plan [dict create left $k up $k corner -1 half $edge \
                slope [expr {$left + ($left - $before) * $step}]]]
        }
        return $plan
    }

    # Mean transients a point over the eight tables
    proc mean_count {rule args} {
        variable tables
        set total 0
        set points 0
        foreach table $tables {
            lassign $table name index_1 index_2 values
            set latch_setup [string match *dlxtn_1/setup* $name]
            set ncol [llength $index_2]
            set found {}
            set k 0
            foreach row $values {
                foreach value $row {
                    set plan [rule_plan $rule $k $ncol $found $index_2 \
                        [expr {$k % $ncol == 0 || $latch_setup}] {*}$args]
                    set known $found
                    if {[dict exists $plan slope]} {
                        lappend known [dict get $plan slope]
                    }
                    set result [run [expr {$value * 1e-9}] $plan $known]
                    incr total [dict get $result transients]
                    lappend found [dict get $result value]
                    incr points
                    incr k
                }
            }
        }
        set ::isotau::measure::seed_half_inside 1e-12
        set ::isotau::measure::seed_half_edge 16e-12
        format %.2f [expr {double($total) / $points}]
    }
}

test search-5.0 {the chosen rule counts fewest transients on the measured tables} -body {
    set counts [list \
        chosen [search_test::mean_count chosen] \
        neighbour [search_test::mean_count neighbour] \
        slope [search_test::mean_count slope] \
        inside_2ps [search_test::mean_count chosen 2e-12 16e-12] \
        edge_8ps [search_test::mean_count chosen 1e-12 8e-12] \
        edge_32ps [search_test::mean_count chosen 1e-12 32e-12]]
    list [lindex [lsort -real -stride 2 -index 1 $counts] 0] $counts
} -result {chosen {chosen 8.60 neighbour 10.81 slope 9.88 inside_2ps 8.69 edge_8ps 8.75 edge_32ps 8.71}}

cleanupTests
