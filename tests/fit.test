package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require isotau::fit

# HELPERS
# ok when VALUE is within TOLERANCE of EXPECTED, relative, else both values.
proc close_to {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value, expected $expected"
}

proc point {k tcq} {
    dict create k $k dt [expr {pow(10.0, -$k)}] tcq $tcq
}

proc steps {from to step} {
    set ks {}
    for {set i 0} {$from + $i * $step <= $to + 1e-9} {incr i} {
        lappend ks [expr {$from + $i * $step}]
    }
    return $ks
}

# Sweep from picoseconds.
proc sweep_ps {ks values} {
    lmap k $ks value $values {point $k [expr {$value * 1e-12}]}
}

proc law {tau Tw k} {
    expr {$tau * log($Tw * pow(10.0, $k))}
}

# Flat at NOMINAL, then exactly on the log law.
proc law_sweep {nominal tau Tw ks} {
    lmap k $ks {point $k [expr {max($nominal, [law $tau $Tw $k])}]}
}

# Softplus blend of the flat head and the log tail.
proc soft_sweep {nominal tau Tw ks} {
    lmap k $ks {
        point $k [expr {$nominal + $tau * log(1.0 + exp(([law $tau $Tw $k] - $nominal) / $tau))}]
    }
}

# Master and slave pieces meeting at the knee with a stall.
proc knee_sweep {tau_master Tw t_knee tau_slave t_stall ks} {
    lmap k $ks {
        set x [expr {log($Tw * pow(10.0, $k))}]
        if {$tau_master * $x < $t_knee} {
            point $k [expr {$tau_master * $x}]
        } else {
            point $k [expr {$t_knee + $t_stall + $tau_slave * ($x - $t_knee / $tau_master)}]
        }
    }
}

set half_decades [steps 10.0 16.0 0.5]
set quarter_decades [steps 12.5 16.0 0.25]

# MEASURED DFXTP_1 AT TT
set measured_master [sweep_ps $half_decades {294.00 318.48 352.63 379.08 419.93 492.97 571.99 651.12
    730.90 811.22 891.93 972.88 1054.03}]
set measured_slave [sweep_ps $quarter_decades {487.03 522.37 554.65 582.04 608.62 638.27 668.62 699.47
    734.60 771.82 806.23 838.26 868.83 898.41 927.18}]

# LINE
test line-1 {slope and intercept by hand} -body {
    # x 1 2 3, y 2 4 7: Sxx 2, Sxy 5, slope 2.5, intercept 13/3 - 5 = -0.6667
    lassign [::isotau::fit::line {1 2 3} {2 4 7}] slope intercept
    list [close_to $slope 2.5 1e-12] [close_to $intercept [expr {-2.0 / 3.0}] 1e-12]
} -result {ok ok}
test line-2 {lengths differ} -body {
    ::isotau::fit::line {1 2 3} {2 4}
} -returnCodes error -result {fit: line has 3 x values and 2 y values}
test line-3 {one point fails} -body {
    ::isotau::fit::line {1} {2}
} -returnCodes error -match glob -result {*1 points, fewer than 2}
test line-4 {value that is not a number} -body {
    ::isotau::fit::line {1 2 x} {2 4 7}
} -returnCodes error -match glob -result {*line x value 'x' is not a number}
test line-5 {NaN is not a number} -body {
    ::isotau::fit::line {1 2 3} {2 NaN 7}
} -returnCodes error -match glob -result {*line y value 'NaN' is not a number}
test line-6 {all x equal} -body {
    ::isotau::fit::line {2 2.0 2} {2 4 7}
} -returnCodes error -match glob -result {*x values are all 2}

# LOG FIT
test log-fit-1 {two exact points by hand} -body {
    # 500 ps at 1e-12 s and 800 ps at 1e-14 s: tau = 300 ps / (2 ln 10) = 65.14417 ps,
    # Tw = 1e-12 s * exp(500 / 65.14417) = 1e-12 * 10^(10/3) = 2.154435e-9 s
    set fit [::isotau::fit::log_fit {{dt 1e-12 tcq 500e-12} {dt 1e-14 tcq 800e-12}}]
    list [close_to [dict get $fit tau] 65.14417e-12 1e-6] [close_to [dict get $fit Tw] 2.154435e-9 1e-6] \
        [close_to [dict get $fit tau] [expr {300e-12 / (2.0 * log(10.0))}] 1e-9] \
        [close_to [dict get $fit Tw] [expr {1e-12 * pow(10.0, 10.0 / 3.0)}] 1e-9]
} -result {ok ok ok ok}
test log-fit-2 {falling tail is no log tail} -body {
    ::isotau::fit::log_fit {{dt 1e-12 tcq 800e-12} {dt 1e-14 tcq 500e-12}}
} -returnCodes error -match glob -result {*show no log tail*}
test log-fit-3 {dt not positive} -body {
    ::isotau::fit::log_fit {{dt 1e-12 tcq 500e-12} {dt 0 tcq 800e-12}}
} -returnCodes error -result {fit: log_fit point 1 dt 0 is not positive}
test log-fit-4 {entry without tcq} -body {
    ::isotau::fit::log_fit {{dt 1e-12 tcq 500e-12} {dt 1e-14}}
} -returnCodes error -result {fit: log_fit point 1 has no tcq}
test log-fit-5 {entry that is not a dict} -body {
    ::isotau::fit::log_fit {{dt 1e-12 tcq 500e-12} {dt 1e-14 tcq}}
} -returnCodes error -result {fit: log_fit point 1 is not a dict of keys and values}

# PREDICT
test predict-1 {by hand} -body {
    # 70 ps * ln(0.35e-9 / 1e-13) = 70 ps * ln 3500 = 70 ps * 8.160518 = 571.2363 ps
    close_to [::isotau::fit::predict 70e-12 0.35e-9 1e-13] 571.2363e-12 1e-6
} -result ok
test predict-2 {zero dt fails} -body {
    ::isotau::fit::predict 70e-12 0.35e-9 0
} -returnCodes error -match glob -result {*dt 0 is not positive}
test predict-3 {negative tau fails} -body {
    ::isotau::fit::predict -70e-12 0.35e-9 1e-13
} -returnCodes error -match glob -result {*tau -70e-12 is not positive}

# MASTER ON EXACT POINTS
# Nominal 300 ps, tau 70 ps, Tw 0.35 ns. The law gives 410.06 ps at k 12 and
# 490.65 ps at k 12.5, so with the threshold 300 + 2 * 70 = 440 ps the fit
# takes k 12.5 to 16 (8 points) and returns tau and Tw unchanged.
test master-1 {exact law recovered} -body {
    set fit [::isotau::fit::master [law_sweep 300e-12 70e-12 0.35e-9 $half_decades] 300e-12]
    list [dict get $fit refused] [close_to [dict get $fit tau] 70e-12 1e-9] [close_to [dict get $fit Tw] 0.35e-9 1e-9] \
        [close_to [dict get $fit threshold] 440e-12 1e-9] [dict get $fit fitted] [dict get $fit first] \
        [dict get $fit last] [dict get $fit count] [expr {[dict get $fit worst_residual] < 1e-20}] \
        [dict get $fit nominal]
} -result {{} ok ok ok {12.5 13.0 13.5 14.0 14.5 15.0 15.5 16.0} 12.5 16.0 8 1 300e-12}

# MASTER ON A FLAT HEAD AND LOG TAIL
set soft [soft_sweep 300e-12 70e-12 0.35e-9 $half_decades]
test master-soft-1 {head points stay outside the range} -body {
    set fit [::isotau::fit::master $soft 300e-12]
    list [dict get $fit refused] [expr {[dict get $fit first] > 12.0}] [dict get $fit last]
} -result {{} 1 16.0}
test master-soft-2 {tau within 1% of the curve} -body {
    close_to [dict get [::isotau::fit::master $soft 300e-12] tau] 70e-12 0.01
} -result ok
test master-soft-3 {Tw within 5% of the curve} -body {
    close_to [dict get [::isotau::fit::master $soft 300e-12] Tw] 0.35e-9 0.05
} -result ok
test master-soft-4 {unseen points before the range are not judged} -body {
    set fit [::isotau::fit::master $soft 300e-12]
    set points [soft_sweep 300e-12 70e-12 0.35e-9 [steps 10.25 15.75 0.5]]
    set judged [::isotau::fit::unseen $fit $points [dict get $fit tau] [dict get $fit Tw]]
    set before {}
    foreach row [dict get $judged rows] {
        if {[dict get $row place] eq "before"} {
            lappend before [dict get $row k] [dict get $row pass]
        }
    }
    list $before [dict get $judged failed] [dict get $judged inside] [dict get $judged past]
} -result {{10.25 {} 10.75 {} 11.25 {} 11.75 {} 12.25 {}} 0 7 0}

# MASTER RANGE SIZES
# Each half decade adds 70 ps * ln(10) / 2 = 80.59 ps on the law. With the
# last point at 400 ps + n * 80.59 ps, n points reach the 440 ps threshold.
proc range_sweep {count} {
    set last [expr {400e-12 + $count * 70e-12 * log(10.0) / 2.0}]
    law_sweep 300e-12 70e-12 [expr {1e-16 * exp($last / 70e-12)}] $::half_decades
}
foreach count {0 1 2 3} {
    test master-range-$count "range of $count points is refused" -body {
        set fit [::isotau::fit::master [range_sweep $count] 300e-12]
        list [dict get $fit refused] [dict get $fit tau] [dict get $fit fitted]
    } -result [list "$count points at or above the threshold 440 ps, fewer than 4" {} {}]
}
test master-range-4 {range of 4 points is fitted} -body {
    set fit [::isotau::fit::master [range_sweep 4] 300e-12]
    list [dict get $fit refused] [dict get $fit fitted] [close_to [dict get $fit tau] 70e-12 1e-9]
} -result {{} {14.5 15.0 15.5 16.0} ok}

# MASTER REFUSALS
test master-refuse-1 {falling last two points} -body {
    # the law gives 974.19 ps at k 15.5, so (900 - 974.19) ps / ln(10^0.5) = -64.44 ps
    set sweep [law_sweep 300e-12 70e-12 0.35e-9 $half_decades]
    lset sweep end [point 16.0 900e-12]
    dict get [::isotau::fit::master $sweep 300e-12] refused
} -result {the last two points (k 15.5 and 16.0) give tau -64.44 ps, not positive}
test master-refuse-2 {head point above the threshold names the point after it} -body {
    set sweep [law_sweep 300e-12 70e-12 0.35e-9 $half_decades]
    lset sweep 2 [point 11.0 600e-12]
    dict get [::isotau::fit::master $sweep 300e-12] refused
} -result {point at k 11.5 falls below the threshold 440 ps after a point at or above it}
# Four law points (70 ps, threshold 440 ps) take in k 14 at 445 ps, which sits
# 30 ps under the law. Five points give 70 + 30 / (5 * 1.1513) = 75.2 ps, whose
# threshold of 450.4 ps drops k 14 again.
test master-refuse-3 {range that flips between two sizes} -body {
    set sweep {}
    foreach k $half_decades {
        if {$k < 13.5} {
            lappend sweep [point $k 300e-12]
        } elseif {$k == 13.5} {
            lappend sweep [point $k 380e-12]
        } elseif {$k == 14.0} {
            lappend sweep [point $k 445e-12]
        } else {
            lappend sweep [point $k [expr {475e-12 + ($k - 14.0) * 70e-12 * log(10.0)}]]
        }
    }
    dict get [::isotau::fit::master $sweep 300e-12] refused
} -result {the fit range has not settled after 20 rounds}
test master-refuse-5 {falling range is no log tail} -body {
    # tau0 = 10 ps / ln(10^0.5) = 8.69 ps, threshold 317.4 ps, so the last four
    # points fall by 100 ps a half decade and give a negative tau
    set sweep [sweep_ps $half_decades {300 300 300 300 300 300 300 300 300 900 800 700 710}]
    dict get [::isotau::fit::master $sweep 300e-12] refused
} -match glob -result {the points from k 14.5 show no log tail (tau -*}
# Offsets of +2, -2, -2, +2 ps on four evenly spaced points are orthogonal to
# a line, so the fit is unchanged and every residual is 2 ps.
test master-residual-1 {worst residual by hand} -body {
    set sweep [range_sweep 4]
    foreach index {9 10 11 12} offset {2e-12 -2e-12 -2e-12 2e-12} {
        set entry [lindex $sweep $index]
        lset sweep $index [dict replace $entry tcq [expr {[dict get $entry tcq] + $offset}]]
    }
    set fit [::isotau::fit::master $sweep 300e-12]
    list [dict get $fit refused] [close_to [dict get $fit tau] 70e-12 1e-9] \
        [close_to [dict get $fit worst_residual] 2e-12 1e-6]
} -result {{} ok ok}
test master-refuse-4 {one point} -body {
    dict get [::isotau::fit::master [list [point 16.0 1e-9]] 300e-12] refused
} -match glob -result {*1 point*}

# GARBLED SWEEPS
test sweep-1 {missing tcq} -body {
    set sweep [law_sweep 300e-12 70e-12 0.35e-9 $half_decades]
    lset sweep 4 [dict remove [lindex $sweep 4] tcq]
    ::isotau::fit::master $sweep 300e-12
} -returnCodes error -result {fit: master sweep point 4 has no tcq}
test sweep-2 {tcq that is not a number} -body {
    set sweep [law_sweep 300e-12 70e-12 0.35e-9 $half_decades]
    lset sweep 5 [dict replace [lindex $sweep 5] tcq 4.9e-10ps]
    ::isotau::fit::master $sweep 300e-12
} -returnCodes error -result {fit: master sweep point 5 tcq '4.9e-10ps' is not a number}
test sweep-3 {k out of order} -body {
    set sweep [law_sweep 300e-12 70e-12 0.35e-9 $half_decades]
    set sweep [lreplace $sweep 5 6 [lindex $sweep 6] [lindex $sweep 5]]
    ::isotau::fit::master $sweep 300e-12
} -returnCodes error -result {fit: master sweep point 6 (k 12.5) does not rise from k 13.0}
test sweep-4 {empty sweep} -body {
    ::isotau::fit::master {} 300e-12
} -returnCodes error -result {fit: master sweep is empty}
test sweep-5 {dt not 10^-k} -body {
    set sweep [law_sweep 300e-12 70e-12 0.35e-9 $half_decades]
    lset sweep 3 [dict replace [lindex $sweep 3] dt 3.2e-12]
    ::isotau::fit::master $sweep 300e-12
} -returnCodes error -match glob -result {fit: master sweep point 3 (k 11.5) dt 3.2e-12 is not 10^-11.5}
test sweep-6 {truncated entry} -body {
    set sweep [law_sweep 300e-12 70e-12 0.35e-9 $half_decades]
    lappend sweep {k 16.5 dt}
    ::isotau::fit::master $sweep 300e-12
} -returnCodes error -result {fit: master sweep point 13 is not a dict of keys and values}
test sweep-7 {nominal not positive} -body {
    ::isotau::fit::master [law_sweep 300e-12 70e-12 0.35e-9 $half_decades] 0
} -returnCodes error -result {fit: master nominal 0 is not positive}
test sweep-8 {slave sweep with a missing tcq} -body {
    set sweep $measured_slave
    lset sweep 0 [dict remove [lindex $sweep 0] tcq]
    ::isotau::fit::slave $sweep 70e-12 0.35e-9 0.5e-9 294e-12
} -returnCodes error -result {fit: slave sweep point 0 has no tcq}

# UNSEEN POINTS
# tau 70 ps, Tw 0.35 ns, fitted k 12 to 16. At k 13.25 the law gives
# 70 ps * ln(0.35e-9 * 10^13.25) = 70 ps * 8.736165 = 611.53 ps.
set unseen_fit {first 12.0 last 16.0 fitted {12.0 12.5 13.0 13.5 14.0 14.5 15.0 15.5 16.0}}

# Unseen points on the law, each k in FACTORS with tcq = law / factor.
proc unseen_points {tau Tw ks factors} {
    lmap k $ks {
        set tcq [law $tau $Tw $k]
        if {[dict exists $factors $k]} {
            set tcq [expr {$tcq / [dict get $factors $k]}]
        }
        point $k $tcq
    }
}
proc judge {points} {
    ::isotau::fit::unseen $::unseen_fit $points 70e-12 0.35e-9
}
set five {12.25 12.75 13.25 13.75 14.25}

test unseen-1 {6% under the prediction fails} -body {
    set judged [judge [unseen_points 70e-12 0.35e-9 $five {13.25 1.06}]]
    set row [dict get $judged worst]
    list [dict get $row k] [close_to [dict get $row predicted] 611.53e-12 1e-5] \
        [close_to [dict get $row error_pct] 6.0 1e-9] [dict get $row pass] [dict get $judged failed]
} -result {13.25 ok ok 0 1}
test unseen-2 {6% over the prediction fails} -body {
    set judged [judge [unseen_points 70e-12 0.35e-9 $five {13.25 0.94}]]
    set row [dict get $judged worst]
    list [close_to [dict get $row error_pct] -6.0 1e-9] [dict get $row pass] [dict get $judged failed]
} -result {ok 0 1}
test unseen-3 {4.9% under the prediction passes} -body {
    # tcq = 611.53 / 1.049 = 582.97 ps, error 28.57 ps against a limit of 29.15 ps
    set judged [judge [unseen_points 70e-12 0.35e-9 $five {13.25 1.049}]]
    set row [dict get $judged worst]
    list [close_to [dict get $row error] 28.566e-12 1e-4] [close_to [dict get $row limit] 29.148e-12 1e-4] \
        [dict get $row pass] [dict get $judged failed]
} -result {ok ok 1 0}
test unseen-4 {4.9% over the prediction passes} -body {
    set judged [judge [unseen_points 70e-12 0.35e-9 $five {13.25 0.951}]]
    set row [dict get $judged worst]
    list [close_to [dict get $row error_pct] -4.9 1e-9] [dict get $row pass] [dict get $judged failed]
} -result {ok 1 0}

# tau 10 ps and Tw = 10^-13.25 * e^3.19 s put the law at 31.9 ps at k 13.25,
# where 5% of a 30 ps tcq is 1.5 ps and the 2 ps floor holds.
proc small_points {offset} {
    set Tw [expr {pow(10.0, -13.25) * exp(3.19)}]
    lmap k $::five {
        set tcq [law 10e-12 $Tw $k]
        if {$k == 13.25} {
            set tcq [expr {$tcq - $offset}]
        }
        point $k $tcq
    }
}
test unseen-5 {1.9 ps on 30 ps passes} -body {
    set judged [::isotau::fit::unseen $unseen_fit [small_points 1.9e-12] 10e-12 [expr {pow(10.0, -13.25) * exp(3.19)}]]
    set row [dict get $judged worst]
    list [close_to [dict get $row tcq] 30e-12 1e-9] [close_to [dict get $row limit] 2e-12 1e-12] [dict get $row pass]
} -result {ok ok 1}
test unseen-6 {2.1 ps on 30 ps fails} -body {
    set judged [::isotau::fit::unseen $unseen_fit [small_points 2.1e-12] 10e-12 [expr {pow(10.0, -13.25) * exp(3.19)}]]
    set row [dict get $judged worst]
    list [close_to [dict get $row tcq] 29.8e-12 1e-9] [dict get $row pass] [dict get $judged failed]
} -result {ok 0 1}
test unseen-7 {worst of 3% and 4%, the larger first} -body {
    set judged [judge [unseen_points 70e-12 0.35e-9 $five {12.75 1.04 13.75 1.03}]]
    list [dict get $judged worst k] [dict get $judged failed]
} -result {12.75 0}
test unseen-8 {worst of 3% and 4%, the larger second} -body {
    set judged [judge [unseen_points 70e-12 0.35e-9 $five {12.75 1.03 13.75 1.04}]]
    list [dict get $judged worst k] [dict get $judged failed]
} -result {13.75 0}
test unseen-9 {point past the last fitted k is judged} -body {
    set judged [judge [unseen_points 70e-12 0.35e-9 [concat $five 16.25] {16.25 1.5}]]
    set row [lindex [dict get $judged rows] end]
    list [dict get $row place] [dict get $row pass] [dict get $judged failed] [dict get $judged inside] \
        [dict get $judged past]
} -result {past 0 1 5 1}
test unseen-10 {four inside points fail} -body {
    judge [unseen_points 70e-12 0.35e-9 {12.25 12.75 13.25 13.75 16.25} {}]
} -returnCodes error -result {fit: 4 unseen runs lie strictly inside k 12.0 to 16.0, fewer than 5}
test unseen-11 {point at the first fitted k is not inside} -body {
    ::isotau::fit::unseen {first 12.25 last 16.0} [unseen_points 70e-12 0.35e-9 $five {}] 70e-12 0.35e-9
} -returnCodes error -match glob -result {fit: 4 unseen runs lie strictly inside k 12.25 to 16.0*}
test unseen-12 {fitted point offered as unseen} -body {
    judge [unseen_points 70e-12 0.35e-9 [concat $five 14.0] {}]
} -returnCodes error -result {fit: unseen run 5 (k 14.0) was used by the fit}
test unseen-13 {refused fit} -body {
    ::isotau::fit::unseen {first {} last {}} [unseen_points 70e-12 0.35e-9 $five {}] 70e-12 0.35e-9
} -returnCodes error -result {fit: unseen needs the fitted first k, and the fit has none}
test unseen-14 {garbled point} -body {
    judge [concat [unseen_points 70e-12 0.35e-9 $five {}] {{k 14.75 dt 1.778e-15 tcq -}}]
} -returnCodes error -result {fit: unseen run 5 tcq '-' is not a number}

# PAST THE FIT RANGE
test unseen-15 {past point 4.9% under the prediction passes} -body {
    set judged [judge [unseen_points 70e-12 0.35e-9 [concat $five 16.75] {16.75 1.049}]]
    set row [lindex [dict get $judged rows] end]
    list [dict get $row place] [close_to [dict get $row error_pct] 4.9 1e-9] [dict get $row pass] \
        [dict get $judged failed]
} -result {past ok 1 0}
test unseen-16 {past point 5.1% under the prediction fails} -body {
    set judged [judge [unseen_points 70e-12 0.35e-9 [concat $five 16.75] {16.75 1.051}]]
    set row [lindex [dict get $judged rows] end]
    list [close_to [dict get $row error_pct] 5.1 1e-9] [dict get $row pass] [dict get $judged failed] \
        [dict get $judged worst k]
} -result {ok 0 1 16.75}

# tau 2 ps and Tw = 10^-16.25 * e^15.95 s put the law at 31.9 ps at k 16.25,
# past the fit range, and at 13.48 ps at k 12.25.
set past_Tw [expr {pow(10.0, -16.25) * exp(15.95)}]
proc past_small {offset} {
    lmap k [concat $::five 16.25] {
        set tcq [law 2e-12 $::past_Tw $k]
        if {$k == 16.25} {
            set tcq [expr {$tcq - $offset}]
        }
        point $k $tcq
    }
}
test unseen-17 {past point 1.9 ps off 30 ps passes} -body {
    set judged [::isotau::fit::unseen $unseen_fit [past_small 1.9e-12] 2e-12 $past_Tw]
    set row [lindex [dict get $judged rows] end]
    list [dict get $row place] [close_to [dict get $row tcq] 30e-12 1e-9] \
        [close_to [dict get $row limit] 2e-12 1e-12] [dict get $row pass]
} -result {past ok ok 1}
test unseen-18 {past point 2.1 ps off 29.8 ps fails} -body {
    set judged [::isotau::fit::unseen $unseen_fit [past_small 2.1e-12] 2e-12 $past_Tw]
    set row [lindex [dict get $judged rows] end]
    list [close_to [dict get $row tcq] 29.8e-12 1e-9] [dict get $row pass] [dict get $judged failed]
} -result {ok 0 1}
test unseen-19 {point at the first fitted k is not judged} -body {
    set points [unseen_points 70e-12 0.35e-9 {12.25 12.75 13.25 13.75 14.25 14.75} {12.25 1.5}]
    set judged [::isotau::fit::unseen {first 12.25 last 16.0} $points 70e-12 0.35e-9]
    set row [lindex [dict get $judged rows] 0]
    list [dict get $row place] [dict get $row pass] [dict get $judged failed] [dict get $judged inside]
} -result {before {} 0 5}
test unseen-20 {past miss of 8% is the worst over an inside miss of 6%} -body {
    set judged [judge [unseen_points 70e-12 0.35e-9 [concat $five 16.25] {13.25 1.06 16.25 1.08}]]
    list [dict get $judged worst k] [dict get $judged failed]
} -result {16.25 2}
test unseen-21 {inside miss of 8% is the worst over a past miss of 6%} -body {
    set judged [judge [unseen_points 70e-12 0.35e-9 [concat $five 16.25] {13.25 1.08 16.25 1.06}]]
    list [dict get $judged worst k] [dict get $judged failed]
} -result {13.25 2}
test unseen-22 {places and the count of past points} -body {
    set judged [judge [unseen_points 70e-12 0.35e-9 [concat 11.75 $five 16.25 16.5 16.75] {}]]
    list [lmap row [dict get $judged rows] {dict get $row place}] [dict get $judged inside] \
        [dict get $judged past] [dict get $judged failed]
} -result {{before inside inside inside inside inside past past past} 5 3 0}

# CONVERGENCE
# 70 ps moved by 0.99% is 70.693 ps, by 1.01% 70.707 ps.
proc moved_tau {percent} {
    expr {70e-12 * (1.0 + $percent / 100.0)}
}
test moves-1 {0.99% up on step converges} -body {
    set result [::isotau::fit::moves 70e-12 [list step [moved_tau 0.99] reltol 70e-12]]
    list [close_to [dict get $result step move_pct] 0.99 1e-9] [dict get $result reltol move_pct] \
        [dict get $result converged]
} -result {ok 0.0 1}
test moves-2 {1.01% up on step does not} -body {
    set result [::isotau::fit::moves 70e-12 [list step [moved_tau 1.01] reltol 70e-12]]
    list [close_to [dict get $result step move_pct] 1.01 1e-9] [dict get $result converged]
} -result {ok 0}
test moves-3 {0.99% down on reltol converges} -body {
    dict get [::isotau::fit::moves 70e-12 [list step 70e-12 reltol [moved_tau -0.99]]] converged
} -result 1
test moves-4 {1.01% down on reltol does not} -body {
    set result [::isotau::fit::moves 70e-12 [list step 70e-12 reltol [moved_tau -1.01]]]
    list [close_to [dict get $result reltol move_pct] -1.01 1e-9] [dict get $result converged]
} -result {ok 0}
test moves-5 {0.99% down on step converges} -body {
    dict get [::isotau::fit::moves 70e-12 [list step [moved_tau -0.99] reltol 70e-12]] converged
} -result 1
test moves-6 {1.01% down on step does not} -body {
    dict get [::isotau::fit::moves 70e-12 [list step [moved_tau -1.01] reltol 70e-12]] converged
} -result 0
test moves-7 {0.99% up on reltol converges} -body {
    dict get [::isotau::fit::moves 70e-12 [list step 70e-12 reltol [moved_tau 0.99]]] converged
} -result 1
test moves-8 {1.01% up on reltol does not} -body {
    dict get [::isotau::fit::moves 70e-12 [list step 70e-12 reltol [moved_tau 1.01]]] converged
} -result 0
test moves-exact {a move of exactly 1% is not converged} -body {
    # unitless 100 and 101 give a move of exactly 1.0 in binary floating point
    set result [::isotau::fit::moves 100.0 {step 101.0}]
    list [dict get $result step move_pct] [dict get $result converged]
} -result {1.0 0}
test moves-9 {tau kept with its move} -body {
    dict get [::isotau::fit::moves 70e-12 {step 71e-12}] step tau
} -result 71e-12
test moves-10 {no other run} -body {
    ::isotau::fit::moves 70e-12 {}
} -returnCodes error -result {fit: moves has no run to compare with the base}
test moves-11 {zero tau} -body {
    ::isotau::fit::moves 70e-12 {step 0.0}
} -returnCodes error -result {fit: moves step tau 0.0 is not positive}
test moves-12 {negative base} -body {
    ::isotau::fit::moves -70e-12 {step 70e-12}
} -returnCodes error -result {fit: moves base tau -70e-12 is not positive}

# SLAVE
# tau_master 70 ps, Tw 0.35 ns, knee 500 ps, tau_slave 60 ps, stall 125 ps,
# and the nominal of 300 ps that the master suite gives this law. The slave
# line is 196.43 ps + 60 ps * x (625 - 60 * 500 / 70 = 196.43), and the
# threshold 500 + 300 + 2 * 70 = 940 ps is first reached at k 15 (962.37 ps).
set knee [knee_sweep 70e-12 0.35e-9 0.5e-9 60e-12 125e-12 $quarter_decades]
test slave-1 {two-piece data recovered} -body {
    set fit [::isotau::fit::slave $knee 70e-12 0.35e-9 0.5e-9 300e-12]
    list [dict get $fit refused] [close_to [dict get $fit tau_slave] 60e-12 1e-9] \
        [close_to [dict get $fit t_stall] 125e-12 1e-9] [close_to [dict get $fit threshold] 940e-12 1e-9] \
        [dict get $fit first] [dict get $fit last] [dict get $fit count] [dict get $fit t_knee] \
        [dict get $fit nominal] [expr {[dict get $fit worst_residual] < 1e-20}]
} -result {{} ok ok ok 15.0 16.0 5 0.5e-9 300e-12 1}
test slave-2 {three points at or above the threshold are refused} -body {
    set sweep [sweep_ps $quarter_decades {900 900 900 900 900 900 900 900 900 900 900 900 1000 1060 1120}]
    set fit [::isotau::fit::slave $sweep 70e-12 0.35e-9 0.5e-9 300e-12]
    list [dict get $fit refused] [dict get $fit tau_slave] [dict get $fit t_stall]
} -result {{3 points at or above the threshold 940 ps, fewer than 4} {} {}}
test slave-3 {point below the threshold after one above} -body {
    set sweep [sweep_ps $quarter_decades {900 900 950 900 900 900 900 900 1000 1020 1040 1060 1080 1100 1120}]
    dict get [::isotau::fit::slave $sweep 70e-12 0.35e-9 0.5e-9 300e-12] refused
} -result {point at k 13.25 falls below the threshold 940 ps after a point at or above it}
test slave-5 {worst residual and slope by hand} -body {
    # 1000, 1060, 1120, 1180 ps rise 60 ps a quarter decade: tau_slave = 60 / (0.25 ln 10)
    # = 104.23 ps. Offsets of +2, -2, -2, +2 ps leave that line, with residuals of 2 ps.
    set sweep [sweep_ps $quarter_decades {900 900 900 900 900 900 900 900 900 900 900 1002 1058 1118 1182}]
    set fit [::isotau::fit::slave $sweep 70e-12 0.35e-9 0.5e-9 300e-12]
    list [dict get $fit refused] [close_to [dict get $fit tau_slave] 104.2307e-12 1e-6] \
        [close_to [dict get $fit worst_residual] 2e-12 1e-6]
} -result {{} ok ok}
test slave-4 {knee not positive} -body {
    ::isotau::fit::slave $knee 70e-12 0.35e-9 0 300e-12
} -returnCodes error -result {fit: slave t_knee 0 is not positive}

# THRESHOLD EDGES
# A fourth point at 939.9 ps stays under 500 + 300 + 2 * 70 = 940 ps, one at
# 940.1 ps is fitted.
test slave-6 {point just below knee plus nominal plus 2 tau is left out} -body {
    set sweep [sweep_ps $quarter_decades {900 900 900 900 900 900 900 900 900 900 900 939.9 1000 1060 1120}]
    dict get [::isotau::fit::slave $sweep 70e-12 0.35e-9 0.5e-9 300e-12] refused
} -result {3 points at or above the threshold 940 ps, fewer than 4}
test slave-7 {point just above knee plus nominal plus 2 tau is fitted} -body {
    set sweep [sweep_ps $quarter_decades {900 900 900 900 900 900 900 900 900 900 900 940.1 1000 1060 1120}]
    set fit [::isotau::fit::slave $sweep 70e-12 0.35e-9 0.5e-9 300e-12]
    list [dict get $fit refused] [dict get $fit first] [dict get $fit count]
} -result {{} 15.25 4}

# NOMINAL
test slave-8 {missing nominal fails} -body {
    ::isotau::fit::slave $knee 70e-12 0.35e-9 0.5e-9
} -returnCodes error -match glob -result {wrong # args*}
test slave-9 {empty nominal fails} -body {
    ::isotau::fit::slave $knee 70e-12 0.35e-9 0.5e-9 {}
} -returnCodes error -result {fit: slave nominal '' is not a number}
test slave-10 {zero nominal fails} -body {
    ::isotau::fit::slave $knee 70e-12 0.35e-9 0.5e-9 0
} -returnCodes error -result {fit: slave nominal 0 is not positive}
test slave-11 {negative nominal fails} -body {
    ::isotau::fit::slave $knee 70e-12 0.35e-9 0.5e-9 -300e-12
} -returnCodes error -result {fit: slave nominal -300e-12 is not positive}

test slave-saturating-1 {a back-edge curve that flattens is no log tail} -body {
    # edfxtp_1 at tt, D rise, clock high 0.5 ns (make cells at commit 1f74d1c):
    # after the back edge t_cq climbs 24, 21, 17, 14, 11, 8, 6, 4, 2 ps a quarter
    # decade and stops at 715 ps, so the back edge decides the state. A line
    # through the points past 623 ps has no meaning as a slave tau. The
    # nominal, 325.8 ps, is Q rise of the edfxtp_1 sample library at the
    # sweep's 30 ps slew and the 1.953 fF D pin load.
    set sweep [sweep_ps $quarter_decades {480.0 513.0 546.0 578.0 606.0 630.0 651.0 668.0 682.0 693.0 701.0 707.0 711.0 713.0 715.0}]
    set fit [::isotau::fit::slave $sweep 61.5766e-12 0.7644e-9 0.5e-9 325.8e-12]
    expr {[dict get $fit refused] ne ""}
} -result 1

test slave-saturating-2 {a back-edge curve that flattens above the threshold is no log tail} -body {
    # Knee 0.5 ns, nominal 300 ps and tau 65 ps put the threshold at 930 ps.
    # The curve climbs 37.4 ps a quarter decade, a 65 ps log law, from 940 ps
    # and then flattens to 1136 ps, as a sweep does once the back edge
    # decides the state. Every point lies above the threshold.
    set ks [steps 14.0 18.0 0.25]
    set sweep [sweep_ps $ks {940.0 977.4 1014.8 1052.2 1082.0 1104.0 1119.0 1128.0 1133.0 1135.0
        1136.0 1136.0 1136.0 1136.0 1136.0 1136.0 1136.0}]
    set fit [::isotau::fit::slave $sweep 65e-12 0.5e-9 0.5e-9 300e-12]
    expr {[dict get $fit refused] ne ""}
} -result 1

# MEASURED SWEEPS
# Master: tau0 = (1054.03 - 972.88) / ln(10^0.5) = 70.49 ps, threshold 434.98 ps,
# so k 12.5 to 16 (from 492.97 ps) are fitted and give 69.64 ps and 0.3676 ns.
# Slave: the threshold 500 + 294 + 2 * 69.64 = 933.28 ps lies above every
# point of the back-edge sweep, which was measured to k 16 (927.18 ps) at
# the supply midpoint.
test measured-1 {master fits the measured sweep} -body {
    set fit [::isotau::fit::master $measured_master 294e-12]
    list [dict get $fit refused] [close_to [dict get $fit tau] 69.64e-12 1e-4] \
        [close_to [dict get $fit Tw] 0.3676e-9 2e-4] [dict get $fit first] [dict get $fit count]
} -result {{} ok ok 12.5 8}
test measured-2 {measured back-edge sweep to k 16 stays under the threshold} -body {
    set master [::isotau::fit::master $measured_master 294e-12]
    set fit [::isotau::fit::slave $measured_slave [dict get $master tau] [dict get $master Tw] 0.5e-9 \
        [dict get $master nominal]]
    list [dict get $fit refused] [dict get $fit first] [dict get $fit count]
} -result {{0 points at or above the threshold 933.277 ps, fewer than 4} {} {}}

# EXPONENT
# tau_master 70 ps, knee 500 ps, tau_slave 60 ps, stall 125 ps:
# 350 / 70 = 5, 500 / 70 = 7.142857, 500 / 70 + (1000 - 500 - 125) / 60 = 13.392857,
# and the master alone at 1000 ps gives 1000 / 70 = 14.285714.
set model {tau_master 70e-12 t_knee 500e-12 tau_slave 60e-12 t_stall 125e-12}
test exponent-1 {before the knee} -body {
    close_to [::isotau::fit::exponent $model 350e-12] 5.0 1e-9
} -result ok
test exponent-2 {at the knee} -body {
    close_to [::isotau::fit::exponent $model 500e-12] 7.142857 1e-6
} -result ok
test exponent-3 {after the knee} -body {
    close_to [::isotau::fit::exponent $model 1000e-12] 13.392857 1e-6
} -result ok
test exponent-4 {master alone} -body {
    close_to [::isotau::fit::exponent {tau_master 70e-12 t_knee {}} 1000e-12] 14.285714 1e-6
} -result ok
test exponent-5 {S not positive} -body {
    ::isotau::fit::exponent $model 0
} -returnCodes error -result {fit: exponent S 0 is not positive}
test exponent-6 {slave tau not positive} -body {
    ::isotau::fit::exponent [dict replace $model tau_slave -60e-12] 1000e-12
} -returnCodes error -result {fit: exponent tau_slave -60e-12 is not positive}
test exponent-7 {knee without a slave tau} -body {
    ::isotau::fit::exponent [dict remove $model tau_slave] 350e-12
} -returnCodes error -result {fit: exponent model with a knee has no tau_slave}
test exponent-8 {missing master tau} -body {
    ::isotau::fit::exponent [dict remove $model tau_master] 350e-12
} -returnCodes error -result {fit: exponent model has no tau_master}

# ROOM FOR THE UNSEEN POINTS
# A range of k 14.0 to 16.0 holds the unseen runs 14.25 to 15.75, four of
# them; k 13.5 to 16.0 holds five.
set room_unseen [lmap k {10.25 11.25 12.25 13.25 13.75 14.25 14.75 15.25 15.75} {dict create k $k}]
test room-1 {four unseen runs inside refuse the fit} -body {
    dict get [::isotau::fit::room {refused {} first 14.0 last 16.0} $room_unseen] refused
} -result {4 unseen runs lie inside the fit range k 14.0 to 16.0, fewer than 5}
test room-2 {five unseen runs inside keep the fit} -body {
    dict get [::isotau::fit::room {refused {} first 13.5 last 16.0} $room_unseen] refused
} -result {}
test room-3 {a refused fit stays refused for its own reason} -body {
    dict get [::isotau::fit::room {refused {too few points} first {} last {}} $room_unseen] refused
} -result {too few points}
test room-4 {an unseen run without k fails} -body {
    ::isotau::fit::room {refused {} first 13.5 last 16.0} [list {tcq 1e-10}]
} -returnCodes error -match glob -result {*unseen run 0 has no k*}

cleanupTests
