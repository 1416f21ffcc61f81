package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
if {[lsearch $auto_path [file join $root lib]] < 0} {
    lappend auto_path [file join $root lib]
}
package require isotau::mtbf

# FIT STAND-IN
# Without lib/fit.tcl, fit::exponent is defined here with the same formula and
# provided as the package. It is removed at the end, because every suite shares
# one interpreter and a later suite must load the real package.
set fit_stand_in [expr {![file exists [file join $root lib fit.tcl]]}]
if {$fit_stand_in} {
    puts [outputChannel] "mtbf.test: lib/fit.tcl is absent, so a stand-in of fit::exponent is used"
    namespace eval ::isotau::fit {}
    proc ::isotau::fit::exponent {model S} {
        set t_knee [dict get $model t_knee]
        set tau_master [dict get $model tau_master]
        if {$t_knee eq "" || $S <= $t_knee} {
            return [expr {$S / $tau_master}]
        }
        expr {$t_knee / $tau_master + ($S - $t_knee - [dict get $model t_stall]) / [dict get $model tau_slave]}
    }
    package provide isotau::fit 1.0
}

set scratch [file join [temporaryDirectory] mtbf]
file delete -force $scratch
file mkdir $scratch

# CLOSE MATCH
# Numbers agree within 1e-4 relative, anything else exactly.
proc close_enough {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {[string is double -strict $want] && [string is double -strict $got]} {
            if {abs($want - $got) > 1e-4 * abs($want)} {
                return 0
            }
        } elseif {$want ne $got} {
            return 0
        }
    }
    return 1
}
customMatch close close_enough

# Rise has the larger tau_master, fall the larger exponent past the knee.
set models {
    rise {tau_master 70e-12 tau_slave 55e-12 t_stall 20e-12}
    fall {tau_master 60e-12 tau_slave 50e-12 t_stall 10e-12}
}
proc swapped {models} {
    dict create rise [dict get $models fall] fall [dict get $models rise]
}
proc changed {models direction key value} {
    dict set models $direction $key $value
    return $models
}

# MTBF
test mtbf-1 {one point against the hand figure} -body {
    # e^25 = 7.2005e10, Tw fc fd = 0.7e-9 * 5e8 * 5e7 = 1.75e7, 7.2005e10 / 1.75e7 = 4114.6 s
    ::isotau::mtbf::mtbf 25 0.7e-9 500e6 50e6
} -match close -result 4114.57
test mtbf-2 {zero window fails} -body {
    ::isotau::mtbf::mtbf 25 0 500e6 50e6
} -returnCodes error -match glob -result {*Tw '0' is not a positive number*}
test mtbf-3 {negative clock fails} -body {
    ::isotau::mtbf::mtbf 25 0.7e-9 -500e6 50e6
} -returnCodes error -match glob -result {*fc '-500e6' is not a positive number*}
test mtbf-4 {garbled data rate fails} -body {
    ::isotau::mtbf::mtbf 25 0.7e-9 500e6 50MHz
} -returnCodes error -match glob -result {*fd '50MHz' is not a positive number*}
test mtbf-5 {garbled exponent fails} -body {
    ::isotau::mtbf::mtbf NaN 0.7e-9 500e6 50e6
} -returnCodes error -match glob -result {*exponent 'NaN' is not a number*}
test mtbf-6 {exponent past a double fails} -body {
    ::isotau::mtbf::mtbf 800 0.7e-9 500e6 50e6
} -returnCodes error -match glob -result {*no finite MTBF*}

# COMBINE
test combine-1 {rise tau larger, windows summed} -body {
    ::isotau::mtbf::combine {rise {tau 70e-12 Tw 0.2e-9 t_stall 0} fall {tau 60e-12 Tw 0.17e-9}}
} -match close -result {tau 70e-12 Tw 0.37e-9 from rise}
test combine-2 {fall tau larger} -body {
    ::isotau::mtbf::combine {rise {tau 60e-12 Tw 0.2e-9} fall {tau 70e-12 Tw 0.17e-9}}
} -match close -result {tau 70e-12 Tw 0.37e-9 from fall}
test combine-3 {missing direction fails} -body {
    ::isotau::mtbf::combine {rise {tau 60e-12 Tw 0.2e-9}}
} -returnCodes error -match glob -result {*directions has no fall*}
test combine-4 {garbled tau fails} -body {
    ::isotau::mtbf::combine {rise {tau 60ps Tw 0.2e-9} fall {tau 70e-12 Tw 0.17e-9}}
} -returnCodes error -match glob -result {*rise tau '60ps' is not a positive number*}
test combine-5 {zero window fails} -body {
    ::isotau::mtbf::combine {rise {tau 60e-12 Tw 0.2e-9} fall {tau 70e-12 Tw 0}}
} -returnCodes error -match glob -result {*fall Tw '0' is not a positive number*}
test combine-6 {missing window fails} -body {
    ::isotau::mtbf::combine {rise {tau 60e-12 Tw 0.2e-9} fall {tau 70e-12}}
} -returnCodes error -match glob -result {*direction fall has no Tw*}

# RESOLUTION
test resolution-1 {period less setup} -body {
    # 1 / 500 MHz = 2 ns, less 60 ps = 1.94 ns
    ::isotau::mtbf::resolution 500e6 60e-12
} -match close -result 1.94e-9
test resolution-2 {just inside zero} -body {
    ::isotau::mtbf::resolution 1e9 0.999e-9
} -match close -result 1e-12
test resolution-3 {just past zero fails} -body {
    ::isotau::mtbf::resolution 1e9 1.001e-9
} -returnCodes error -match glob -result {*leaves no resolution time*}
test resolution-4 {zero clock fails} -body {
    ::isotau::mtbf::resolution 0 60e-12
} -returnCodes error -match glob -result {*fc '0' is not a positive number*}

# EXPONENT
test mtbf-exponent-1 {before the knee, rise has the larger tau} -body {
    # 0.5 ns / 70 ps = 7.1429 against 0.5 ns / 60 ps = 8.3333
    ::isotau::mtbf::exponent $models 0.5e-9 1e-9
} -match close -result {exponent 7.142857 direction rise}
test mtbf-exponent-2 {before the knee, fall has the larger tau} -body {
    ::isotau::mtbf::exponent [swapped $models] 0.5e-9 1e-9
} -match close -result {exponent 7.142857 direction fall}
test mtbf-exponent-3 {past the knee, rise smaller} -body {
    # rise 1/0.07 + (1.94 - 1 - 0.02)/0.055 = 14.286 + 16.727 = 31.013
    # fall 1/0.06 + (1.94 - 1 - 0.01)/0.05 = 16.667 + 18.6 = 35.267
    ::isotau::mtbf::exponent $models 1.94e-9 1e-9
} -match close -result {exponent 31.012987 direction rise}
test mtbf-exponent-4 {past the knee, fall smaller} -body {
    ::isotau::mtbf::exponent [swapped $models] 1.94e-9 1e-9
} -match close -result {exponent 31.012987 direction fall}
test mtbf-exponent-5 {the knee decides which direction is smaller} -body {
    # 0.9 ns: rise 0.9/0.07 = 12.857, fall 0.9/0.06 = 15
    # 3 ns: rise 1/0.07 + 2/0.04 = 64.286, fall 1/0.06 + 2/0.08 = 41.667
    set crossing {
        rise {tau_master 70e-12 tau_slave 40e-12 t_stall 0}
        fall {tau_master 60e-12 tau_slave 80e-12 t_stall 0}
    }
    concat [::isotau::mtbf::exponent $crossing 0.9e-9 1e-9] [::isotau::mtbf::exponent $crossing 3e-9 1e-9]
} -match close -result {exponent 12.857143 direction rise exponent 41.666667 direction fall}
test mtbf-exponent-6 {master alone ignores the knee} -body {
    # 3 ns / 70 ps = 42.857
    ::isotau::mtbf::exponent {
        rise {tau_master 70e-12 tau_slave {} t_stall {}}
        fall {tau_master 60e-12 tau_slave {} t_stall {}}
    } 3e-9 1e-9
} -match close -result {exponent 42.857143 direction rise}
test mtbf-exponent-7 {missing direction fails} -body {
    ::isotau::mtbf::exponent [dict remove $models fall] 1e-9 1e-9
} -returnCodes error -match glob -result {*models has no fall*}
test mtbf-exponent-8 {garbled tau_slave fails} -body {
    ::isotau::mtbf::exponent [changed $models fall tau_slave 50ps] 1.94e-9 1e-9
} -returnCodes error -match glob -result {*fall tau_slave '50ps' is not a positive number*}
test mtbf-exponent-9 {tau_slave without t_stall fails} -body {
    ::isotau::mtbf::exponent [changed $models rise t_stall {}] 1.94e-9 1e-9
} -returnCodes error -match glob -result {*rise t_stall '' is not a number*}
test mtbf-exponent-10 {zero resolution time fails} -body {
    ::isotau::mtbf::exponent $models 0 1e-9
} -returnCodes error -match glob -result {*S '0' is not a positive number*}

# TABLE
# At 500 MHz with fd = 0.1 fc: S = 1.94 ns and the knee at 1 ns, so E2 = 31.013
# from rise (exponent-3). Tw fc fd = 0.37e-9 * 5e8 * 5e7 = 9.25e6.
test table-1 {two flops against the hand figure} -body {
    # e^31.013 = 2.943e13, / 9.25e6 = 3.181e6 s
    lindex [::isotau::mtbf::table $models 0.37e-9 60e-12 0.29e-9 500e6 0.1] 0
} -match close -result {fc 500e6 fd 50e6 flops 2 S 1.94e-9 exponent 31.012987 direction rise mtbf 3.181467e6}
test table-2 {three flops against the hand figure} -body {
    # E3 = 2 * 31.013 - 0.29 / 0.07 = 62.026 - 4.143 = 57.883, e^57.883 = 1.375e25, / 9.25e6 = 1.487e18 s
    lindex [::isotau::mtbf::table $models 0.37e-9 60e-12 0.29e-9 500e6 0.1] 1
} -match close -result {fc 500e6 fd 50e6 flops 3 S 1.94e-9 exponent 57.883117 direction rise mtbf 1.486540e18}
test table-3 {three flops take tau_master of the direction that gave E2} -body {
    # fall gives E2 here, with tau_master 70 ps, so E3 is again 57.883 (60 ps would give 57.193)
    dict get [lindex [::isotau::mtbf::table [swapped $models] 0.37e-9 60e-12 0.29e-9 500e6 0.1] 1] exponent
} -match close -result 57.883117
test table-4 {a row for two and three flops at each clock, in order} -body {
    lmap row [::isotau::mtbf::table $models 0.37e-9 60e-12 0.29e-9 {500e6 250e6} 0.1] {
        list [dict get $row fc] [dict get $row flops]
    }
} -result {{500e6 2} {500e6 3} {250e6 2} {250e6 3}}
test table-5 {no clocks fails} -body {
    ::isotau::mtbf::table $models 0.37e-9 60e-12 0.29e-9 {} 0.1
} -returnCodes error -match glob -result {*no clock frequencies*}
test table-6 {garbled ratio fails} -body {
    ::isotau::mtbf::table $models 0.37e-9 60e-12 0.29e-9 500e6 x
} -returnCodes error -match glob -result {*ratio 'x' is not a positive number*}
test table-7 {clock to Q past the knee fails} -body {
    # knee at 1 / (2 * 1.8 GHz) = 0.278 ns
    ::isotau::mtbf::table $models 0.37e-9 60e-12 0.29e-9 1.8e9 0.1
} -returnCodes error -match glob -result {*past the knee*}
test table-8 {setup past the period fails} -body {
    ::isotau::mtbf::table $models 0.37e-9 2.1e-9 0.29e-9 500e6 0.1
} -returnCodes error -match glob -result {*leaves no resolution time*}
test table-9 {zero window fails} -body {
    ::isotau::mtbf::table $models 0 60e-12 0.29e-9 500e6 0.1
} -returnCodes error -match glob -result {*Tw '0' is not a positive number*}

# WINDOW COUNT
# Offsets step 1 ps from START ps, each pair {q_at_s q_final} at vdd 1.8 V.
# An offset is unresolved when Q at S stands 10% of the supply (0.18 V) or
# more from its final level.
proc window_grid {pairs {start -5}} {
    set grid {}
    set index $start
    foreach pair $pairs {
        lassign $pair q_at_s q_final
        lappend grid [dict create offset [expr {$index * 1e-12}] q_at_s $q_at_s q_final $q_final]
        incr index
    }
    return $grid
}
# Unresolved at -1, 0 and 1 ps. Q at S 0.17 V from its final level at -2
# and 2 ps, and a final level 0.17 V inside the rail at 3 ps.
set known [window_grid {
    {0.0 0.0} {0.0 0.0} {0.1 0.0} {0.17 0.0} {1.0 0.0}
    {0.7 1.8} {0.85 1.8} {1.63 1.8} {1.8 1.63} {1.8 1.8} {1.8 1.8}
}]
proc count_of {grid} {
    ::isotau::mtbf::window_count $grid 1.8 0.1
}

test window-count-1 {known unresolved run} -body {
    # 3 unresolved points at 1 ps spacing: window 3 ps from -1 ps to 1 ps
    count_of $known
} -match close -result {count 3 spacing 1e-12 window 3e-12 first -1e-12 last 1e-12 capture 1 keep 2}
test window-count-2 {every point resolved} -body {
    count_of [window_grid {{0.0 0.0} {0.0 0.0} {1.8 1.8} {1.8 1.8}}]
} -match close -result {count 0 spacing 1e-12 window 0.0 first {} last {} capture 0 keep 0}
test window-count-3 {unresolved first point fails} -body {
    count_of [lreplace $known 0 0 {offset -5e-12 q_at_s 1.2 q_final 0.0}]
} -returnCodes error -match glob -result {*offset -5e-12 s at the end of the window grid is unresolved*}
test window-count-4 {unresolved last point fails} -body {
    count_of [lreplace $known end end {offset 5e-12 q_at_s 0.3 q_final 1.8}]
} -returnCodes error -match glob -result {*offset 5e-12 s at the end of the window grid is unresolved*}
test window-count-5 {final level just past 10% of a rail fails} -body {
    count_of [lreplace $known 8 8 {offset 3e-12 q_at_s 1.8 q_final 1.61}]
} -returnCodes error -match glob -result {*Q did not settle at offset 3e-12 s*}
test window-count-6 {final level just past 10% of ground fails} -body {
    count_of [lreplace $known 1 1 {offset -4e-12 q_at_s 0.0 q_final 0.19}]
} -returnCodes error -match glob -result {*Q did not settle at offset -4e-12 s*}
test window-count-7 {step just past 1e-6 of the spacing fails} -body {
    count_of [lreplace $known 2 2 {offset -3.000002e-12 q_at_s 0.1 q_final 0.0}]
} -returnCodes error -match glob -result {*is not the spacing*}
test window-count-8 {step just inside 1e-6 of the spacing} -body {
    dict get [count_of [lreplace $known 2 2 {offset -3.0000005e-12 q_at_s 0.1 q_final 0.0}]] count
} -result 3
test window-count-9 {falling offsets fail} -body {
    count_of [lreverse $known]
} -returnCodes error -match glob -result {*offsets do not rise*}
test window-count-10 {two points fail} -body {
    count_of [lrange $known 0 1]
} -returnCodes error -match glob -result {*2 points, fewer than 3*}
test window-count-11 {odd entry fails} -body {
    count_of [lreplace $known 3 3 {offset -2e-12 q_at_s}]
} -returnCodes error -match glob -result {*window grid point 3 * is not a dict*}
test window-count-12 {garbled voltage fails} -body {
    count_of [lreplace $known 3 3 {offset -2e-12 q_at_s 0.2V q_final 0.0}]
} -returnCodes error -match glob -result {*window grid point 3 q_at_s '0.2V' is not a number*}
test window-count-13 {missing final level fails} -body {
    count_of [lreplace $known 3 3 {offset -2e-12 q_at_s 0.2}]
} -returnCodes error -match glob -result {*window grid point 3 has no q_final*}
test window-count-14 {zero supply fails} -body {
    ::isotau::mtbf::window_count $known 0 0.1
} -returnCodes error -match glob -result {*vdd '0' is not a positive number*}

# BAND EDGES
# 0.179 V from the final level is resolved and 0.181 V is not, at 2 ps on the
# high rail and at -2 ps on the low one.
test window-count-15 {high rail: Q at S just inside the band is resolved} -body {
    count_of [lreplace $known 7 7 {offset 2e-12 q_at_s 1.621 q_final 1.8}]
} -match close -result {count 3 spacing 1e-12 window 3e-12 first -1e-12 last 1e-12 capture 1 keep 2}
test window-count-16 {high rail: Q at S just past the band is unresolved} -body {
    count_of [lreplace $known 7 7 {offset 2e-12 q_at_s 1.619 q_final 1.8}]
} -match close -result {count 4 spacing 1e-12 window 4e-12 first -1e-12 last 2e-12 capture 2 keep 2}
# A final level 0.05 V inside its rail moves no band edge: 1.619 V is
# unresolved though it lies 0.131 V from 1.75 V, and 0.179 V resolved though
# it lies 0.129 V from 0.05 V.
test window-count-23 {the band is counted from the rail, not the final level} -body {
    count_of [lreplace $known 7 7 {offset 2e-12 q_at_s 1.619 q_final 1.75}]
} -match close -result {count 4 spacing 1e-12 window 4e-12 first -1e-12 last 2e-12 capture 2 keep 2}
test window-count-24 {low rail counted from the rail} -body {
    count_of [lreplace $known 3 3 {offset -2e-12 q_at_s 0.179 q_final 0.05}]
} -match close -result {count 3 spacing 1e-12 window 3e-12 first -1e-12 last 1e-12 capture 1 keep 2}
test window-count-17 {low rail: Q at S just inside the band is resolved} -body {
    count_of [lreplace $known 3 3 {offset -2e-12 q_at_s 0.179 q_final 0.0}]
} -match close -result {count 3 spacing 1e-12 window 3e-12 first -1e-12 last 1e-12 capture 1 keep 2}
test window-count-18 {low rail: Q at S just past the band is unresolved} -body {
    count_of [lreplace $known 3 3 {offset -2e-12 q_at_s 0.181 q_final 0.0}]
} -match close -result {count 4 spacing 1e-12 window 4e-12 first -2e-12 last 1e-12 capture 1 keep 3}

# FRACTION
test window-count-19 {fraction of one half fails} -body {
    ::isotau::mtbf::window_count $known 1.8 0.5
} -returnCodes error -result {mtbf: resolution fraction 0.5 is not below one half}
test window-count-20 {zero fraction fails} -body {
    ::isotau::mtbf::window_count $known 1.8 0
} -returnCodes error -result {mtbf: fraction '0' is not a positive number}
test window-count-21 {garbled fraction fails} -body {
    ::isotau::mtbf::window_count $known 1.8 10%
} -returnCodes error -result {mtbf: fraction '10%' is not a positive number}
test window-count-22 {missing fraction fails} -body {
    ::isotau::mtbf::window_count $known 1.8
} -returnCodes error -match glob -result {wrong # args*}

# WINDOW CHECK
test window-check-1 {1.49 passes} -body {
    ::isotau::mtbf::window_check 1.49 1.0 1.5
} -match close -result {factor 1.49 pass 1}
test window-check-2 {1/1.49 passes} -body {
    ::isotau::mtbf::window_check [expr {1 / 1.49}] 1.0 1.5
} -match close -result {factor 0.6711409 pass 1}
test window-check-3 {1.51 fails} -body {
    ::isotau::mtbf::window_check 1.51 1.0 1.5
} -match close -result {factor 1.51 pass 0}
test window-check-4 {1/1.51 fails} -body {
    ::isotau::mtbf::window_check [expr {1 / 1.51}] 1.0 1.5
} -match close -result {factor 0.6622517 pass 0}
test window-check-5 {zero counted window fails} -body {
    ::isotau::mtbf::window_check 0 3.7e-10 1.5
} -match close -result {factor 0.0 pass 0}
test window-check-6 {factor is counted over predicted} -body {
    # 2.8 ps / 2 ps = 1.4
    ::isotau::mtbf::window_check 2.8e-12 2e-12 1.5
} -match close -result {factor 1.4 pass 1}
test window-check-7 {zero prediction fails} -body {
    ::isotau::mtbf::window_check 3e-12 0 1.5
} -returnCodes error -match glob -result {*predicted window '0' is not a positive number*}
test window-check-8 {zero limit fails} -body {
    ::isotau::mtbf::window_check 3e-12 3e-12 0
} -returnCodes error -match glob -result {*limit '0' is not a positive number*}
test window-check-9 {limit below 1 fails} -body {
    ::isotau::mtbf::window_check 3e-12 3e-12 0.99
} -returnCodes error -match glob -result {*below 1*}
test window-check-10 {garbled count fails} -body {
    ::isotau::mtbf::window_check {} 3e-12 1.5
} -returnCodes error -match glob -result {*counted window '' is not a number*}

# SYNCHRONIZER CHECK
# The model of dfxtp_1 at tt before the resolved level (tau 62.756 ps, slave
# 57.905 ps, stall -3.6 ps, Tw 1.3344 ns) against a synchronizer of D fall at
# 1.2 and 1.35 ns, windows 2.507e-17 and 2.692e-18 s. By hand: measured
# 150 / ln(9.31278) = 67.223 ps; the exponent grows by 75 / 62.756 + 75 / 57.905
# = 2.49033, so the model says 150 / 2.49033 = 60.233 ps, -10.40%.
set old_model {tau_master 62.756e-12 tau_slave 57.905e-12 t_stall -3.6e-12}
set old_rows {{period 1.2e-9 window 2.507e-17} {period 1.35e-9 window 2.692e-18}}
proc sync_of {rows {model {tau_master 60e-12 tau_slave 60e-12 t_stall 0}} {Tw 1e-9}} {
    set check [::isotau::mtbf::sync_check $rows $model $Tw 116.4e-12 5.0 1e-19]
    list [format %.3f [expr {[dict get $check measured] * 1e12}]] \
        [format %.3f [expr {[dict get $check predicted] * 1e12}]] \
        [format %+.2f [dict get $check error_pct]] [dict get $check pass] [dict get $check safe]
}
# A 60 ps model against windows whose ratio gives MEASURED ps a 150 ps step.
proc sync_rows {measured} {
    list {period 1.2e-9 window 1e-17} \
        [list period 1.35e-9 window [expr {1e-17 * exp(-150.0 / $measured)}]]
}
test sync-check-1 {the model before the resolved level misses by hand} -body {
    sync_of $old_rows $old_model 1.3344e-9
} -result {67.223 60.233 -10.40 0 0}
test sync-check-2 {predicted windows by hand} -body {
    set rows [dict get [::isotau::mtbf::sync_check $old_rows $old_model 1.3344e-9 116.4e-12 5.0 1e-19] rows]
    lmap row $rows {format %.4g [dict get $row predicted]}
} -result {2.085e-17 1.728e-18}
test sync-check-3 {model just inside 5% above} -body {
    sync_of [sync_rows [expr {60.0 / 1.0499}]]
} -result {57.148 60.000 +4.99 1 1}
test sync-check-4 {model just past 5% above} -body {
    sync_of [sync_rows [expr {60.0 / 1.0501}]]
} -result {57.137 60.000 +5.01 0 1}
test sync-check-5 {model just inside 5% below} -body {
    sync_of [sync_rows [expr {60.0 / 0.9501}]]
} -result {63.151 60.000 -4.99 1 1}
test sync-check-6 {model just past 5% below} -body {
    sync_of [sync_rows [expr {60.0 / 0.9499}]]
} -result {63.165 60.000 -5.01 0 0}
test sync-check-7 {periods in the other order fail} -body {
    sync_of [lreverse $old_rows] $old_model
} -returnCodes error -match glob -result {*synchronizer periods 1.35e-9 and 1.2e-9 s do not rise}
test sync-check-8 {a window that grows with the period fails} -body {
    sync_of {{period 1.2e-9 window 2.692e-18} {period 1.35e-9 window 2.507e-17}} $old_model
} -returnCodes error -match glob -result {*window grows from 2.692e-18 to 2.507e-17 s*}
test sync-check-9 {one period fails} -body {
    sync_of [lrange $old_rows 0 0] $old_model
} -returnCodes error -result {mtbf: synchronizer check needs two periods, not 1}
test sync-check-10 {garbled window fails} -body {
    sync_of {{period 1.2e-9 window 2.5e-17s} {period 1.35e-9 window 2.692e-18}} $old_model
} -returnCodes error -match glob -result {*synchronizer window 0 '2.5e-17s' is not a number}
test sync-check-11 {zero window fails} -body {
    sync_of {{period 1.2e-9 window 0} {period 1.35e-9 window 2.692e-18}} $old_model
} -returnCodes error -match glob -result {*synchronizer window 0 magnitude '0' is not a positive number}
test sync-check-12 {missing window fails} -body {
    sync_of {{period 1.2e-9} {period 1.35e-9 window 2.692e-18}} $old_model
} -returnCodes error -match glob -result {*synchronizer period 0 has no window}
test sync-check-13 {windows on the keep side count by their size} -body {
    sync_of {{period 1.2e-9 window -2.507e-17} {period 1.35e-9 window -2.692e-18}} $old_model 1.3344e-9
} -result {67.223 60.233 -10.40 0 0}
test sync-check-14 {windows on both sides of the balance point fail} -body {
    sync_of {{period 1.2e-9 window -2.507e-17} {period 1.35e-9 window 2.692e-18}} $old_model
} -returnCodes error -result {mtbf: the synchronizer windows lie on both sides of the balance point}
test sync-check-15 {a window just under the floor fails} -body {
    sync_of {{period 1.2e-9 window 2.507e-17} {period 1.35e-9 window 0.99e-19}} $old_model
} -returnCodes error -result {mtbf: synchronizer window 1, 9.9e-20 s, lies under the floor of 1e-19 s}
test sync-check-16 {a window at the floor is judged} -body {
    lindex [sync_of {{period 1.2e-9 window 2.507e-17} {period 1.35e-9 window 1e-19}} $old_model] 0
} -result 27.153
# The formula: one tau over all of S. 150 / 69.69 ps against the measured
# 67.223 ps is +3.67%, within 5% and on the safe side; against 73.5 ps it is
# -5.18%, short of it and not safe.
test sync-check-17 {the formula's one tau is its period per e} -body {
    sync_of $old_rows {tau_master 69.69e-12 tau_slave {} t_stall {}} 2.206e-9
} -result {67.223 69.690 +3.67 1 1}
test sync-check-18 {a formula whose tau is short of the synchronizer's is not safe} -body {
    sync_of [sync_rows 73.5] {tau_master 69.69e-12}
} -result {73.500 69.690 -5.18 0 0}

# PICTURE
set picture_series [list [dict create name {dfxtp_1 rise} tau 70e-12 Tw 0.37e-9 \
    fitted {{1e-12 414e-12} {1e-13 575e-12} {1e-14 736e-12}} \
    other {{1e-11 270e-12}} unseen {{1e-15 880e-12}}] \
    [dict create name {dfxtp_1 fall} tau 60e-12 Tw 0.3e-9 \
    fitted {{1e-12 342e-12} {1e-14 619e-12}} other {} unseen {}]]

# Fake gnuplot, first on PATH, that exits with STATUS and writes no picture.
proc fake_gnuplot {status} {
    set folder [file join $::scratch fake$status]
    file mkdir $folder
    set channel [open [file join $folder gnuplot] w]
    puts $channel "#!/bin/sh\necho fake gnuplot >&2\nexit $status"
    close $channel
    file attributes [file join $folder gnuplot] -permissions 0755
    return $folder
}

test picture-1 {writes a non-empty PNG with its data and script} -body {
    set file [file join $scratch resolution.png]
    ::isotau::mtbf::picture $file {dfxtp_1 at tt_025C_1v80} $picture_series
    set channel [open $file rb]
    set magic [read $channel 4]
    close $channel
    list [expr {[file size $file] > 0}] [string range $magic 1 3] \
        [file isfile [file join $scratch resolution.dat]] [file isfile [file join $scratch resolution.gp]]
} -result {1 PNG 1 1}
test picture-2 {fails with gnuplot off PATH} -setup {
    set saved $env(PATH)
} -body {
    set env(PATH) ""
    ::isotau::mtbf::picture [file join $scratch nopath.png] title $picture_series
} -cleanup {
    set env(PATH) $saved
} -returnCodes error -match glob -result {*gnuplot not found on PATH*}
test picture-3 {gnuplot exiting non-zero fails} -setup {
    set saved $env(PATH)
} -body {
    set env(PATH) [fake_gnuplot 1]:$saved
    ::isotau::mtbf::picture [file join $scratch status.png] title $picture_series
} -cleanup {
    set env(PATH) $saved
} -returnCodes error -match glob -result {*gnuplot failed*fake gnuplot*}
test picture-4 {no picture written fails, an old one does not count} -setup {
    set saved $env(PATH)
    set file [file join $scratch stale.png]
    set channel [open $file w]
    puts $channel old
    close $channel
} -body {
    set env(PATH) [fake_gnuplot 0]:$saved
    ::isotau::mtbf::picture $file title $picture_series
} -cleanup {
    set env(PATH) $saved
} -returnCodes error -match glob -result {*wrote no picture*}
test picture-5 {one fitted point fails} -body {
    ::isotau::mtbf::picture [file join $scratch single.png] title \
        [list [dict replace [lindex $picture_series 0] fitted {{1e-12 414e-12}}]]
} -returnCodes error -match glob -result {*1 fitted points, fewer than 2*}
test picture-6 {garbled point fails} -body {
    ::isotau::mtbf::picture [file join $scratch garbled.png] title \
        [list [dict replace [lindex $picture_series 0] unseen {{0 880e-12}}]]
} -returnCodes error -match glob -result {*unseen point 0 dt '0' is not a positive number*}

# HOME
# gnuplot 6.0 crashes when HOME is empty, so the picture gives it a HOME of
# its own and puts the caller's back.
proc picture_with_home {home name} {
    global env
    set had [info exists env(HOME)]
    set saved [expr {$had ? $env(HOME) : ""}]
    if {$home eq "unset"} {
        unset -nocomplain env(HOME)
    } else {
        set env(HOME) $home
    }
    try {
        set file [file join $::scratch $name.png]
        ::isotau::mtbf::picture $file title $::picture_series
        set channel [open $file rb]
        set magic [read $channel 4]
        close $channel
        set after [expr {[info exists env(HOME)] ? [list $env(HOME)] : "unset"}]
    } finally {
        if {$had} {
            set env(HOME) $saved
        } else {
            unset -nocomplain env(HOME)
        }
    }
    list [string range $magic 1 3] $after
}

# Fake gnuplot that runs the shell lines BODY.
proc fake_gnuplot_body {name body} {
    set folder [file join $::scratch fake_$name]
    file mkdir $folder
    set channel [open [file join $folder gnuplot] w]
    puts $channel "#!/bin/sh\n$body"
    close $channel
    file attributes [file join $folder gnuplot] -permissions 0755
    return $folder
}

test picture-7 {an empty HOME writes the picture and stays empty} -body {
    picture_with_home "" empty_home
} -result {PNG {{}}}
test picture-8 {a HOME that does not exist writes the picture} -body {
    picture_with_home /nonexistent missing_home
} -result {PNG /nonexistent}
test picture-9 {no HOME writes the picture and leaves HOME unset} -body {
    picture_with_home unset unset_home
} -result {PNG unset}
test picture-10 {gnuplot runs with a HOME of its own beside the picture} -setup {
    set saved $env(PATH)
} -body {
    set env(PATH) [fake_gnuplot_body home {echo "home $HOME" >&2; exit 1}]:$saved
    ::isotau::mtbf::picture [file join $scratch home.png] title $picture_series
} -cleanup {
    set env(PATH) $saved
} -returnCodes error -match glob -result "*exit status 1, HOME [file join $scratch home.home]*home [file join $scratch home.home]"
test picture-11 {gnuplot killed by a signal fails naming the signal and HOME} -setup {
    set saved $env(PATH)
} -body {
    set env(PATH) [fake_gnuplot_body segv {kill -SEGV $$}]:$saved
    ::isotau::mtbf::picture [file join $scratch segv.png] title $picture_series
} -cleanup {
    set env(PATH) $saved
} -returnCodes error -match glob -result "*gnuplot failed*killed by SIGSEGV, HOME [file join $scratch segv.home]*"

# CLEAN UP
file delete -force $scratch
if {$fit_stand_in} {
    namespace delete ::isotau::fit
    package forget isotau::fit
    package ifneeded isotau::fit 1.0 [list source [file join $root lib fit.tcl]]
}

cleanupTests
