package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
if {[lsearch $auto_path [file join $root lib]] < 0} {
    lappend auto_path [file join $root lib]
}
package require isotau::report
package require isotau::liberty
package require isotau::fit

set scratch [file join [temporaryDirectory] meta_check]
file delete -force $scratch
file mkdir $scratch

# Header as corner::header gives it, written out so this suite needs no kit
set header {
    corner tt_025C_1v80 source kit.lib library kit unlike_kit {}
    units {time_unit 1ns voltage_unit 1V current_unit 1mA leakage_power_unit 1nW
           pulling_resistance_unit 1kohm capacitive_load_unit {1 pf}}
    thresholds {input_threshold_pct_rise 50 input_threshold_pct_fall 50 output_threshold_pct_rise 50
                output_threshold_pct_fall 50 slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20
                slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80}
    slew_derate_from_library 1 nom_process 1 nom_temperature 25 nom_voltage 1.8
    operating_conditions {name tt_025C_1v80 process 1 temperature 25 voltage 1.8 tree_type balanced_tree}
    voltage_map {VGND 0 VNB 0 VPB 1.8 VPWR 1.8}
}

proc bytes {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

set results [bytes [file join $root tests cases dfxtp_results.tcl]]
set cell sky130_fd_sc_hd__dfxtp_1
set head "$cell tt_025C_1v80 D"
set key "isotau:metastability:$cell/tt_025C_1v80"

# LAWS
# tcq = tau * ln(Tw / dt) on each direction: rise 70 ps and 0.35 ns, fall
# 65 ps and 0.3 ns.
set laws {rise {70e-12 0.35e-9} fall {65e-12 0.3e-9}}
set half_decades {10.0 10.5 11.0 11.5 12.0 12.5 13.0 13.5 14.0 14.5 15.0 15.5 16.0}
set unseen_decades {10.25 10.75 11.25 11.75 12.25 12.75 13.25 13.75 14.25 14.75 15.25 15.75
    16.25 16.5 16.75 17.0 17.25 17.5 17.75 18.0}

proc on_law {tau Tw k} {
    expr {$tau * log($Tw * pow(10.0, $k))}
}

# LIBRARY
# The setup group of dfxtp_results.tcl with ATTRIBUTES in seconds, or with
# none when ATTRIBUTES is empty.
proc library {name attributes} {
    set changed $::results
    set timing [dict get $changed timing]
    set entry [lindex $timing 1]
    if {[dict size $attributes] == 0} {
        set entry [dict remove $entry attributes]
    } else {
        dict set entry attributes $attributes
    }
    lset timing 1 $entry
    dict set changed timing $timing
    ::isotau::liberty::write_cell $changed $::header [file join $::scratch $name.lib]
}

# Attributes of LAWS, with tau and Tw scaled by the factors given
proc written {laws {tau_factor 1.0} {window_factor 1.0}} {
    set attributes {}
    dict for {direction law} $laws {
        lassign $law tau Tw
        dict set attributes metastability_tau_$direction [expr {$tau * $tau_factor}]
        dict set attributes metastability_window_$direction [expr {$Tw * $window_factor}]
    }
    return $attributes
}

# FIT
# The master fit of a sweep flat at NOMINAL and on the law above it.
proc sweep_of {tau Tw nominal} {
    lmap k $::half_decades {
        dict create k $k dt [expr {pow(10.0, -$k)}] tcq [expr {max($nominal, [on_law $tau $Tw $k])}]
    }
}

proc meta_of {laws {nominal 300e-12}} {
    set directions {}
    dict for {direction law} $laws {
        lassign $law tau Tw
        set fit [::isotau::fit::master [sweep_of $tau $Tw $nominal] $nominal]
        set moves {}
        if {[dict get $fit refused] eq ""} {
            set moves [::isotau::fit::moves [dict get $fit tau] \
                [list step [expr {$tau * 1.002}] reltol [expr {$tau * 0.997}]]]
        }
        dict set directions $direction [dict create nominal $nominal balance 1e-12 slew 30e-12 \
            load 1.7e-15 fit $fit moves $moves slave {}]
    }
    set reasons {}
    dict for {direction entry} $directions {
        if {[dict get $entry fit refused] ne ""} {
            lappend reasons "$direction: [dict get $entry fit refused]"
        }
    }
    dict create cell $::cell corner tt_025C_1v80 pin D related_pin CLK timing_type setup_rising \
        refused [join $reasons "; "] directions $directions
}

# UNSEEN POINTS
proc sweeps_of {laws {decades {}}} {
    if {$decades eq ""} {
        set decades $::unseen_decades
    }
    set sweeps {}
    dict for {direction law} $laws {
        lassign $law tau Tw
        dict set sweeps $direction unseen [lmap k $decades {
            dict create k $k dt [expr {pow(10.0, -$k)}] tcq [on_law $tau $Tw $k]
        }]
    }
    return $sweeps
}

# SWEEPS with the clock to Q of unseen point K of DIRECTION taken to COMMAND
# applied to it
proc changed {sweeps direction k command} {
    set points [lmap point [dict get $sweeps $direction unseen] {
        if {[dict get $point k] == $k} {
            dict set point tcq [{*}$command [dict get $point tcq]]
        }
        set point
    }]
    dict set sweeps $direction unseen $points
}

proc divided {factor tcq} {
    expr {$tcq / $factor}
}

proc less {seconds tcq} {
    expr {$tcq - $seconds}
}

# PENDING FILES
proc pending_file {name rows} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    foreach row $rows {
        puts $channel $row
    }
    close $channel
    return $path
}

set unlisted [pending_file unlisted {
    {isotau:metastability                       not built yet: balance point, sweep, tau and Tw fit}
    {isotau:mtbf                                not built yet: MTBF report}
}]
set good_library [library good [written $laws]]
set good_meta [meta_of $laws]
set good_sweeps [sweeps_of $laws]

proc check {library sweeps {meta {}} {pending {}}} {
    if {$meta eq ""} {
        set meta $::good_meta
    }
    if {$pending eq ""} {
        set pending $::unlisted
    }
    ::isotau::report::meta_check $library $::cell $meta $sweeps $pending
}

# THE FIT OF THE SUITE
# threshold 300 + 2 * 70 = 440 ps: the law gives 410.06 ps at k 12 and 490.65
# ps at k 12.5, so both directions fit k 12.5 to 16, seven unseen points lie
# inside (12.75 to 15.75) and eight past it (16.25 to 18).
test meta-check-fit-1 {the synthetic sweeps fit k 12.5 to 16} -body {
    lmap direction {rise fall} {
        set fit [dict get $good_meta directions $direction fit]
        list [dict get $fit refused] [dict get $fit first] [dict get $fit last]
    }
} -result {{{} 12.5 16.0} {{} 12.5 16.0}}

# ALL POINTS ON THE LAW
test meta-check-law-1 {every unseen point on the law passes} -body {
    set found [check $good_library $good_sweeps]
    list [dict get $found misses] [expr {abs([dict get $found worst error_pct]) < 1e-9}] \
        [lsearch -all -inline -glob [dict get $found lines] *MISS]
} -result {{} 1 {}}
test meta-check-law-2 {tau and Tw read back in the library's unit} -body {
    lsearch -all -inline -glob [dict get [check $good_library $good_sweeps] lines] "$head *: tau*"
} -result [list "$head rise: tau 70.0000 ps and Tw 0.35 ns read from good.lib, fit range k 12.5 to 16.0" \
    "$head fall: tau 65.0000 ps and Tw 0.3 ns read from good.lib, fit range k 12.5 to 16.0"]
test meta-check-law-3 {the worst point is reported last} -body {
    lindex [dict get [check $good_library $good_sweeps] lines] end
} -match regexp -result "^worst .* of $head: k \[0-9.\]+ (rise|fall), error \[-+\]0\\.000%, 0\\.00 of its limit\$"
test meta-check-law-4 {points before the fit range are listed and not judged} -body {
    lsearch -all -inline -glob [dict get [check $good_library $good_sweeps] lines] "  judged:*"
} -result [lrepeat 2 "  judged: every point past the first fitted k 12.5, beyond the last fitted k 16.0 too; not judged: k 10.25, 10.75, 11.25, 11.75, 12.25"]
test meta-check-law-5 {points past the fit range are listed with their verdict} -body {
    set lines [dict get [check $good_library $good_sweeps] lines]
    list [llength [lsearch -all -glob $lines "  1\[678\].* pass"]] [llength [lsearch -all -glob $lines "  12.25 *"]]
} -result {16 0}
test meta-check-law-6 {a point before the fit range 50% off is no miss} -body {
    set found [check $good_library [changed $good_sweeps rise 11.25 {divided 1.5}]]
    list [dict get $found misses] [lsearch -all -inline -glob [dict get $found lines] "  11.25 *"]
} -result {{} {}}

# ONE POINT OFF THE LAW
# At k 13.25 the rise law gives 70 ps * ln(0.35e-9 * 10^13.25) = 70 ps * 8.736165
# = 611.53 ps. A direct run 6% faster is 611.53 / 1.06 = 576.92 ps, an error
# of +6% against the 5% limit.
test meta-check-off-1 {6% off misses and leaves the pending file alone} -body {
    set original [bytes $unlisted]
    set found [check $good_library [changed $good_sweeps rise 13.25 {divided 1.06}]]
    list [dict get $found misses] [expr {[bytes $unlisted] eq $original}]
} -result [list [list "unseen point k 13.25 of $head rise: direct 576.92 ps, model 611.53 ps, error +6.000% (limit 5% or 2 ps)"] 1]
test meta-check-off-2 {the miss is the worst point} -body {
    set found [check $good_library [changed $good_sweeps rise 13.25 {divided 1.06}]]
    list [dict get $found worst k] [dict get $found worst direction] [format %.3f [dict get $found worst ratio]] \
        [dict get $found worst pass]
} -result {13.25 rise 1.200 0}
test meta-check-off-3 {4.9% off passes} -body {
    # 611.53 / 1.049 = 582.97 ps, error 28.57 ps against a limit of 29.15 ps
    set found [check $good_library [changed $good_sweeps rise 13.25 {divided 1.049}]]
    list [dict get $found misses] [format %.3f [dict get $found worst error_pct]] [format %.2f [dict get $found worst ratio]]
} -result {{} 4.900 0.98}
test meta-check-off-4 {6% off in the fall direction misses} -body {
    # fall law at k 14.25: 65 ps * ln(0.3e-9 * 10^14.25) = 65 ps * 10.884617 = 707.50 ps
    set found [check $good_library [changed $good_sweeps fall 14.25 {divided 1.06}]]
    dict get $found misses
} -result [list "unseen point k 14.25 of $head fall: direct 667.45 ps, model 707.50 ps, error +6.000% (limit 5% or 2 ps)"]
test meta-check-off-5 {6% slow misses as well} -body {
    set found [check $good_library [changed $good_sweeps rise 13.25 {divided 0.94}]]
    list [llength [dict get $found misses]] [format %.3f [dict get $found worst error_pct]]
} -result {1 -6.000}

# ONE POINT PAST THE FIT RANGE
# At k 17 the rise law gives 70 ps * ln(0.35e-9 * 10^17) = 1215.96 ps, and a
# direct run 6% faster is 1147.13 ps.
test meta-check-past-1 {6% off past the fit range misses and names its k} -body {
    set found [check $good_library [changed $good_sweeps rise 17.0 {divided 1.06}]]
    list [dict get $found misses] [dict get $found worst k] [dict get $found worst place]
} -result [list [list "unseen point k 17.0 of $head rise: direct 1147.13 ps, model 1215.96 ps, error +6.000% (limit 5% or 2 ps)"] 17.0 past]
test meta-check-past-2 {the past point's row carries the miss} -body {
    set found [check $good_library [changed $good_sweeps rise 17.0 {divided 1.06}]]
    lsearch -all -inline -glob [dict get $found lines] "*MISS"
} -match glob -result {{  17.0 *1147.13 *1215.96 *+6.000% *MISS}}
test meta-check-past-3 {4.9% off past the fit range passes} -body {
    set found [check $good_library [changed $good_sweeps rise 17.0 {divided 1.049}]]
    list [dict get $found misses] [dict get $found worst k] [format %.3f [dict get $found worst error_pct]]
} -result {{} 17.0 4.900}

test meta-check-past-4 {unseen runs that stop at the last fitted k fail} -body {
    set sweeps $good_sweeps
    dict set sweeps fall unseen [lmap point [dict get $sweeps fall unseen] {
        if {[dict get $point k] > 16.0} continue
        set point
    }]
    check $good_library $sweeps
} -returnCodes error -match glob -result {* fall: no unseen run lies past the last fitted k 16.0, so the deep end is not judged}

# THE 2 PS FLOOR
# tau 10 ps and Tw = 10^-13.25 * e^3.19 s put the rise law at 31.9 ps at
# k 13.25. With a nominal of 5 ps the threshold is 25 ps, so the fit takes
# k 13 to 16. 5% of a 30 ps point is 1.5 ps, and the 2 ps floor holds.
set small_laws [list rise [list 10e-12 [expr {pow(10.0, -13.25) * exp(3.19)}]] fall [dict get $laws fall]]
set small_library [library small [written $small_laws]]
set small_meta [meta_of $small_laws 5e-12]
dict set small_meta directions fall [dict get $good_meta directions fall]
set small_sweeps [sweeps_of $small_laws {12.25 12.75 13.25 13.75 14.25 14.75 15.25 15.75 16.25 16.5 16.75 17.0 17.25 17.5 17.75 18.0}]
dict set small_sweeps fall [dict get $good_sweeps fall]
test meta-check-floor-1 {1.9 ps off a 30 ps point passes} -body {
    set found [check $small_library [changed $small_sweeps rise 13.25 {less 1.9e-12}] $small_meta]
    list [dict get $small_meta directions rise fit first] [dict get $found misses] \
        [format %.2f [expr {[dict get $found worst tcq] * 1e12}]] [format %.2f [dict get $found worst ratio]]
} -result {13.0 {} 30.00 0.95}
test meta-check-floor-2 {2.1 ps off a 29.8 ps point misses} -body {
    set found [check $small_library [changed $small_sweeps rise 13.25 {less 2.1e-12}] $small_meta]
    dict get $found misses
} -result [list "unseen point k 13.25 of $head rise: direct 29.80 ps, model 31.90 ps, error +7.047% (limit 5% or 2 ps)"]

# WORST OF TWO DIRECTIONS
# 3% off is 0.6 of the limit and 4% off 0.8.
test meta-check-worst-1 {larger error in fall} -body {
    set sweeps [changed $good_sweeps rise 13.25 {divided 1.03}]
    set found [check $good_library [changed $sweeps fall 14.25 {divided 1.04}]]
    if {[llength [dict get $found misses]] > 0} {
        return [dict get $found misses]
    }
    lindex [dict get $found lines] end
} -match glob -result "worst * of $head: k 14.25 fall, error +4.000%, 0.80 of its limit"
test meta-check-worst-2 {larger error in rise} -body {
    set sweeps [changed $good_sweeps rise 13.25 {divided 1.04}]
    set found [check $good_library [changed $sweeps fall 14.25 {divided 1.03}]]
    if {[llength [dict get $found misses]] > 0} {
        return [dict get $found misses]
    }
    lindex [dict get $found lines] end
} -match glob -result "worst * of $head: k 13.25 rise, error +4.000%, 0.80 of its limit"
test meta-check-worst-3 {larger of two errors in one direction} -body {
    set sweeps [changed $good_sweeps fall 12.75 {divided 1.03}]
    set found [check $good_library [changed $sweeps fall 15.25 {divided 0.96}]]
    list [dict get $found worst k] [format %.3f [dict get $found worst error_pct]]
} -result {15.25 -4.000}

# PLANTED FAULTS
# A window written 1000 times too large adds 70 ps * ln 1000 = 483.54 ps to
# every prediction: at k 13.25, 611.53 + 483.54 = 1095.07 ps, 483.54 / 611.53 =
# +79.071%.
test meta-check-fault-1 {Tw 1000 times too large misses at every judged point} -body {
    set found [check [library tw_ps [written $laws 1.0 1000.0]] $good_sweeps]
    list [llength [dict get $found misses]] [lsearch -inline -glob [dict get $found misses] "* 13.25 of * rise:*"]
} -result [list 30 "unseen point k 13.25 of $head rise: direct 611.53 ps, model 1095.07 ps, error +79.071% (limit 5% or 2 ps)"]
test meta-check-fault-2 {Tw written 1000 times too large reads back as 350 ns} -body {
    set found [check [library tw_ps [written $laws 1.0 1000.0]] $good_sweeps]
    lsearch -inline -glob [dict get $found lines] "$head rise: tau*"
} -result "$head rise: tau 70.0000 ps and Tw 350 ns read from tw_ps.lib, fit range k 12.5 to 16.0"
test meta-check-fault-3 {tau 2.3 times too large misses at every judged point} -body {
    set found [check [library tau_log10 [written $laws 2.3]] $good_sweeps]
    list [llength [dict get $found misses]] [format %.3f [dict get $found worst error_pct]]
} -result {30 130.000}

# REFUSED FIT
set refused_laws {rise {70e-12 0.35e-9} fall {70e-12 1e-16}}
set refused_meta [meta_of $refused_laws]
set bare_library [library bare {}]
test meta-check-refused-1 {the refused fit of the suite} -body {
    dict get $refused_meta refused
} -result {fall: the last two points (k 15.5 and 16.0) give tau 0 ps, not positive}
test meta-check-refused-2 {refused and listed passes, and the pending file is left alone} -body {
    set listing [pending_file listing [list "$key   metastability fit refused at tt" \
        "isotau:mtbf                                not built yet: MTBF report"]]
    set original [bytes $listing]
    set found [check $bare_library $good_sweeps $refused_meta $listing]
    list [dict get $found misses] [dict get $found worst] [llength [dict get $found lines]] \
        [string match "$head: fit refused and listed on * as $key: fall: *" [lindex [dict get $found lines] 0]] \
        [expr {[bytes $listing] eq $original}]
} -result {{} {} 1 1 1}
test meta-check-refused-3 {refused and not listed fails} -body {
    check $bare_library $good_sweeps $refused_meta
} -returnCodes error -match glob -result "$head: the fit is refused (fall: *) and * has no row $key"
test meta-check-refused-4 {refused while the library writes the attributes fails} -body {
    set listing [pending_file listing [list "$key   metastability fit refused at tt"]]
    check $good_library $good_sweeps $refused_meta $listing
} -returnCodes error -result "$head: the fit is refused, yet $good_library writes metastability_tau_rise, metastability_window_rise, metastability_tau_fall, metastability_window_fall"
test meta-check-refused-5 {refused with one attribute left behind fails} -body {
    set listing [pending_file listing [list "$key   metastability fit refused at tt"]]
    set library [library one_left [dict create metastability_window_fall 0.3e-9]]
    check $library $good_sweeps $refused_meta $listing
} -returnCodes error -match glob -result "$head: the fit is refused, yet * writes metastability_window_fall"
test meta-check-refused-6 {a row for another corner is no listing} -body {
    set other [pending_file other [list "isotau:metastability:$cell/ss_100C_1v60   metastability fit refused at ss"]]
    check $bare_library $good_sweeps $refused_meta $other
} -returnCodes error -match glob -result "*has no row $key"

# MISSING AND GARBLED INPUTS
test meta-check-input-1 {library without one attribute fails} -body {
    check [library no_window_fall [dict remove [written $laws] metastability_window_fall]] $good_sweeps
} -returnCodes error -match glob -result "$head: * lacks metastability_window_fall"
test meta-check-input-2 {library without any attribute and a fit not refused fails} -body {
    check $bare_library $good_sweeps
} -returnCodes error -match glob -result "$head: * lacks metastability_tau_rise, metastability_window_rise, metastability_tau_fall, metastability_window_fall"
test meta-check-input-3 {missing sweep direction fails} -body {
    check $good_library [dict remove $good_sweeps fall]
} -returnCodes error -match glob -result "$head fall: no sweep with unseen *"
test meta-check-input-4 {garbled unseen point fails} -body {
    set sweeps $good_sweeps
    dict set sweeps rise unseen [lreplace [dict get $sweeps rise unseen] 6 6 {k 13.25 dt 5.62e-14 tcq 611.5ps}]
    check $good_library $sweeps
} -returnCodes error -match glob -result {fit: unseen * 6 tcq '611.5ps' is not a number}
test meta-check-input-5 {missing pending file fails} -body {
    check $bare_library $good_sweeps $refused_meta [file join $scratch no_such_pending]
} -returnCodes error -result "cannot read the pending list [file join $scratch no_such_pending]"
test meta-check-input-6 {missing library fails} -body {
    check [file join $scratch no_such.lib] $good_sweeps
} -returnCodes error -match glob -result {*no_such.lib*}
test meta-check-input-7 {too few unseen points inside the fit range fail} -body {
    check $good_library [sweeps_of $laws {12.25 12.75 13.25 13.75 14.25}]
} -returnCodes error -match glob -result {fit: 4 unseen * lie strictly inside k 12.5 to 16.0, fewer than 5}

# PENDING ROWS
test meta-check-pending-1 {the exact key is found} -body {
    ::isotau::report::pending_listed [pending_file rows [list "isotau:metastability   not built yet" \
        "$key   metastability fit refused at tt"]] $key
} -result 1
test meta-check-pending-2 {a key that is only a prefix of a row's key is not found} -body {
    ::isotau::report::pending_listed [pending_file rows [list "$key   metastability fit refused at tt"]] \
        "isotau:metastability:$cell/tt"
} -result 0
test meta-check-pending-3 {a row whose key is a prefix of the key is no listing} -body {
    ::isotau::report::pending_listed [pending_file rows [list "isotau:metastability   not built yet"]] $key
} -result 0
test meta-check-pending-4 {the key inside a row's reason is no listing} -body {
    ::isotau::report::pending_listed [pending_file rows [list "isotau:mtbf   waits for $key"]] $key
} -result 0

file delete -force $scratch
cleanupTests
