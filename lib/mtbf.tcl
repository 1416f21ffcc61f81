package require Tcl 8.6
package provide isotau::mtbf 1.0

namespace eval ::isotau::mtbf {
    namespace export mtbf combine resolution exponent table window_count window_check sync_check picture
    variable settle_fraction 0.1     ;# q_final must end this close to a rail, fraction of vdd
    variable spacing_tolerance 1e-6  ;# relative, on every step of the window grid
    variable picture_size {900 600}  ;# pixels
    variable sync_limit_pct 5.0      ;# model against synchronizer, period per e of window
    variable sync_floor 1e-19        ;# least synchronizer window judged, s
}

# NUMBERS
# Inf and NaN pass string is double, so they are turned away here.
proc ::isotau::mtbf::finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}
}

proc ::isotau::mtbf::positive {value what} {
    if {![finite $value] || $value <= 0} {
        error "mtbf: $what '$value' is not a positive number"
    }
}

proc ::isotau::mtbf::number {value what} {
    if {![finite $value]} {
        error "mtbf: $what '$value' is not a number"
    }
}

proc ::isotau::mtbf::entry {value keys what} {
    if {[catch {dict size $value}]} {
        error "mtbf: $what '$value' is not a dict"
    }
    foreach key $keys {
        if {![dict exists $value $key]} {
            error "mtbf: $what has no $key"
        }
    }
}

# MEAN TIME BETWEEN FAILURES
proc ::isotau::mtbf::mtbf {exponent Tw fc fd} {
    number $exponent exponent
    positive $Tw Tw
    positive $fc fc
    positive $fd fd
    set result [expr {exp($exponent) / ($Tw * $fc * $fd)}]
    if {!([finite $result] && $result > 0)} {
        error "mtbf: exponent $exponent gives no finite MTBF"
    }
    return $result
}

# DIRECTIONS OF DATA
# The larger tau and the sum of both windows. Equal taus report rise.
proc ::isotau::mtbf::combine {directions} {
    entry $directions {rise fall} directions
    foreach direction {rise fall} {
        set figures [dict get $directions $direction]
        entry $figures {tau Tw} "direction $direction"
        positive [dict get $figures tau] "$direction tau"
        positive [dict get $figures Tw] "$direction Tw"
    }
    set rise [dict get $directions rise]
    set fall [dict get $directions fall]
    set from [expr {[dict get $fall tau] > [dict get $rise tau] ? "fall" : "rise"}]
    dict create tau [dict get $directions $from tau] \
        Tw [expr {[dict get $rise Tw] + [dict get $fall Tw]}] from $from
}

# RESOLUTION TIME
proc ::isotau::mtbf::resolution {fc setup} {
    positive $fc fc
    number $setup setup
    set S [expr {1.0 / $fc - $setup}]
    if {$S <= 0} {
        error "mtbf: setup $setup s leaves no resolution time at $fc Hz"
    }
    return $S
}

# EXPONENT
# Exponent of one direction's model at S. A model with no tau_slave is the
# master alone at every S, so it is given no knee.
proc ::isotau::mtbf::direction_exponent {model S t_knee what} {
    # Required here and not at load time, so that the window and picture
    # procs work without the fit package.
    package require isotau::fit
    entry $model {tau_master tau_slave t_stall} "$what model"
    positive [dict get $model tau_master] "$what tau_master"
    set tau_slave [dict get $model tau_slave]
    set t_stall [dict get $model t_stall]
    if {$tau_slave eq "" && $t_stall eq ""} {
        set knee ""
    } else {
        positive $tau_slave "$what tau_slave"
        number $t_stall "$what t_stall"
        set knee $t_knee
    }
    set full [dict create tau_master [dict get $model tau_master] t_knee $knee \
        tau_slave $tau_slave t_stall $t_stall]
    set value [::isotau::fit::exponent $full $S]
    number $value "$what exponent at S = $S s"
    return $value
}

# The smaller exponent of the two data directions at S.
proc ::isotau::mtbf::exponent {models S t_knee} {
    positive $S S
    if {$t_knee ne ""} {
        positive $t_knee t_knee
    }
    entry $models {rise fall} models
    set found {}
    foreach direction {rise fall} {
        set value [direction_exponent [dict get $models $direction] $S $t_knee $direction]
        if {$found eq "" || $value < [dict get $found exponent]} {
            set found [dict create exponent $value direction $direction]
        }
    }
    return $found
}

# REPORT TABLE
# Rows for two and three flops at every clock. The third flop gains what its
# own curve gains between the nominal clock to Q and S. That clock to Q must
# lie before the knee, where the exponent is tcq / tau_master. Each flop
# count takes the smaller exponent of the two directions on its own.
proc ::isotau::mtbf::table {models Tw setup tcq fcs ratio} {
    positive $Tw Tw
    number $setup setup
    positive $tcq tcq
    positive $ratio ratio
    if {[llength $fcs] == 0} {
        error "mtbf: no clock frequencies"
    }
    set rows {}
    foreach fc $fcs {
        positive $fc fc
        set fd [expr {$ratio * $fc}]
        set S [resolution $fc $setup]
        set t_knee [expr {1.0 / (2.0 * $fc)}]
        if {$tcq >= $S} {
            error "mtbf: clock to Q $tcq s is not shorter than S = $S s at $fc Hz"
        }
        if {$tcq > $t_knee} {
            error "mtbf: clock to Q $tcq s lies past the knee $t_knee s at $fc Hz"
        }
        set two [exponent $models $S $t_knee]
        set three {}
        foreach direction {rise fall} {
            set model [dict get $models $direction]
            set value [expr {2.0 * [direction_exponent $model $S $t_knee $direction] \
                - $tcq / [dict get $model tau_master]}]
            if {$three eq "" || $value < [dict get $three exponent]} {
                set three [dict create exponent $value direction $direction]
            }
        }
        foreach flops {2 3} worst [list $two $three] {
            set value [dict get $worst exponent]
            lappend rows [dict create fc $fc fd $fd flops $flops S $S exponent $value \
                direction [dict get $worst direction] mtbf [mtbf $value $Tw $fc $fd]]
        }
    }
    return $rows
}

# WINDOW COUNT
# An offset is unresolved when Q at S stands FRACTION of vdd or more from
# the rail where it settles, which is the level at which the metastability
# runs read t_cq.
proc ::isotau::mtbf::window_count {grid vdd fraction} {
    variable settle_fraction
    variable spacing_tolerance
    positive $vdd vdd
    positive $fraction fraction
    if {$fraction >= 0.5} {
        error "mtbf: resolution fraction $fraction is not below one half"
    }
    set count [llength $grid]
    if {$count < 3} {
        error "mtbf: window grid has $count points, fewer than 3"
    }
    set band [expr {$fraction * $vdd}]
    set half [expr {$vdd / 2.0}]
    set margin [expr {$settle_fraction * $vdd}]

    # ENTRIES
    set offsets {}
    set unresolved {}
    set index 0
    foreach point $grid {
        entry $point {offset q_at_s q_final} "window grid point $index"
        foreach key {offset q_at_s q_final} {
            number [dict get $point $key] "window grid point $index $key"
        }
        set offset [dict get $point offset]
        set q_at_s [dict get $point q_at_s]
        set q_final [dict get $point q_final]
        if {$q_final > $margin && $q_final < $vdd - $margin} {
            error "mtbf: Q did not settle at offset $offset s (q_final $q_final V)"
        }
        lappend offsets $offset
        set rail [expr {$q_final > $half ? $vdd : 0.0}]
        if {abs($q_at_s - $rail) >= $band} {
            lappend unresolved $index
        }
        incr index
    }

    # SPACING
    set spacing [expr {([lindex $offsets end] - [lindex $offsets 0]) / ($count - 1)}]
    if {$spacing <= 0} {
        error "mtbf: window grid offsets do not rise"
    }
    for {set index 1} {$index < $count} {incr index} {
        set step [expr {[lindex $offsets $index] - [lindex $offsets $index-1]}]
        if {abs($step - $spacing) > $spacing_tolerance * $spacing} {
            error "mtbf: window grid step $step s before offset [lindex $offsets $index] s is not the spacing $spacing s"
        }
    }

    # ENDS
    # An unresolved end means the window reaches past the grid, and its
    # count would be short.
    foreach index [list 0 [expr {$count - 1}]] {
        if {$index in $unresolved} {
            error "mtbf: offset [lindex $offsets $index] s at the end of the window grid is unresolved"
        }
    }

    # SIDES
    # A positive offset lies on the capture side, the side that the model's
    # sweep was run on.
    set found [llength $unresolved]
    set capture 0
    set first ""
    set last ""
    if {$found > 0} {
        set first [lindex $offsets [lindex $unresolved 0]]
        set last [lindex $offsets [lindex $unresolved end]]
    }
    foreach index $unresolved {
        if {[lindex $offsets $index] > 0} {
            incr capture
        }
    }
    dict create count $found spacing $spacing window [expr {$found * $spacing}] first $first last $last \
        capture $capture keep [expr {$found - $capture}]
}

# WINDOW CHECK
proc ::isotau::mtbf::window_check {counted predicted limit} {
    number $counted "counted window"
    if {$counted < 0} {
        error "mtbf: counted window $counted is negative"
    }
    positive $predicted "predicted window"
    positive $limit limit
    if {$limit < 1} {
        error "mtbf: limit $limit is below 1, so no factor could pass"
    }
    set factor [expr {double($counted) / $predicted}]
    set pass [expr {$factor >= 1.0 / $limit && $factor <= $limit}]
    dict create factor $factor pass $pass
}

# SYNCHRONIZER CHECK
# Windows of a simulated two-flop synchronizer at two periods ROWS
# ({period T window W}), against one MODEL at 50% duty: the period over which
# the window shrinks by e, measured and predicted. A model with a slave piece
# takes its knee at T/2, one without is S / tau_master throughout. pass
# holds within LIMIT_PCT either way; safe holds where the model's period is
# at most LIMIT_PCT short of the measured one, so that it errs toward a lower
# MTBF. Windows under FLOOR, or on both sides of the balance point, are too
# close to the bisection's noise to judge. SETUP sets S = T - setup.
proc ::isotau::mtbf::sync_check {rows model Tw setup limit_pct floor} {
    package require isotau::fit
    if {[llength $rows] != 2} {
        error "mtbf: synchronizer check needs two periods, not [llength $rows]"
    }
    positive $Tw Tw
    number $setup setup
    positive $limit_pct limit
    positive $floor floor
    entry $model {tau_master} model
    set slave [expr {[dict exists $model tau_slave] && [dict get $model tau_slave] ne ""}]
    set found {}
    set signs {}
    set index 0
    foreach row $rows {
        entry $row {period window} "synchronizer period $index"
        positive [dict get $row period] "synchronizer period $index"
        number [dict get $row window] "synchronizer window $index"
        set period [dict get $row period]
        set window [expr {abs([dict get $row window])}]
        positive $window "synchronizer window $index magnitude"
        if {$window < $floor} {
            error "mtbf: synchronizer window $index, $window s, lies under the floor of $floor s"
        }
        lappend signs [expr {[dict get $row window] > 0}]
        set S [resolution [expr {1.0 / $period}] $setup]
        set full [dict merge $model [dict create t_knee [expr {$slave ? $period / 2.0 : ""}]]]
        set exponent [::isotau::fit::exponent $full $S]
        lappend found [dict create period $period window $window S $S exponent $exponent \
            predicted [expr {$Tw * exp(-$exponent)}]]
        incr index
    }
    if {[lindex $signs 0] != [lindex $signs 1]} {
        error "mtbf: the synchronizer windows lie on both sides of the balance point"
    }
    lassign $found short long
    if {!([dict get $long period] > [dict get $short period])} {
        error "mtbf: synchronizer periods [dict get $short period] and [dict get $long period] s do not rise"
    }
    if {!([dict get $long window] < [dict get $short window])} {
        error "mtbf: the synchronizer window grows from [dict get $short window] to [dict get $long window] s with the period"
    }
    set span [expr {[dict get $long period] - [dict get $short period]}]
    set measured [expr {$span / log([dict get $short window] / [dict get $long window])}]
    set gain [expr {[dict get $long exponent] - [dict get $short exponent]}]
    if {!($gain > 0)} {
        error "mtbf: the model's exponent does not grow from [dict get $short period] to [dict get $long period] s"
    }
    set predicted [expr {$span / $gain}]
    set error_pct [expr {100.0 * ($predicted - $measured) / $measured}]
    dict create rows $found measured $measured predicted $predicted error_pct $error_pct \
        pass [expr {abs($error_pct) <= $limit_pct}] safe [expr {$error_pct >= -$limit_pct}]
}

# PICTURE
# The lookup is not cached, so a PATH changed since the last call counts.
proc ::isotau::mtbf::gnuplot {} {
    unset -nocomplain ::auto_execs(gnuplot)
    set program [auto_execok gnuplot]
    if {$program eq ""} {
        error "mtbf: gnuplot not found on PATH"
    }
    return [lindex $program 0]
}

# Exit status or signal of a failed child, from its error code
proc ::isotau::mtbf::failure {options} {
    set code [dict get $options -errorcode]
    switch -- [lindex $code 0] {
        CHILDSTATUS { return "exit status [lindex $code 2]" }
        CHILDKILLED { return "killed by [lindex $code 2]" }
        POSIX { return "[lindex $code 1], [lindex $code 2]" }
    }
    return "error code '$code'"
}

# Single-quoted gnuplot string, where a quote is written twice.
proc ::isotau::mtbf::quoted {text} {
    return '[string map {' ''} $text]'
}

# One data block of {ln(dt) t_cq in ps} lines.
proc ::isotau::mtbf::block {points what} {
    set lines {}
    set index 0
    foreach point $points {
        if {[llength $point] != 2} {
            error "mtbf: $what point $index '$point' is not {dt tcq}"
        }
        lassign $point dt tcq
        positive $dt "$what point $index dt"
        number $tcq "$what point $index tcq"
        lappend lines [format "%.9g %.6g" [expr {log($dt)}] [expr {$tcq * 1e12}]]
        incr index
    }
    join $lines \n
}

# Each series in its own colour: fitted, other swept and unseen points, and
# the fit line tcq = tau ln(Tw / dt) across the fitted range. Empty point sets
# get no block, because gnuplot stops on an index with no data.
proc ::isotau::mtbf::picture {file title series} {
    variable picture_size
    set program [gnuplot]
    if {[llength $series] == 0} {
        error "mtbf: picture $file has no series"
    }
    set root [file rootname $file]
    set data $root.dat
    set script $root.gp

    # DATA BLOCKS
    set blocks {}
    set clauses {}
    set colour 0
    foreach entry $series {
        incr colour
        entry $entry {name tau Tw fitted other unseen} "series $colour"
        set name [dict get $entry name]
        set tau [dict get $entry tau]
        set Tw [dict get $entry Tw]
        positive $tau "series $name tau"
        positive $Tw "series $name Tw"
        if {[llength [dict get $entry fitted]] < 2} {
            error "mtbf: series $name has [llength [dict get $entry fitted]] fitted points, fewer than 2"
        }
        foreach key {fitted other unseen} style {7 6 2} label {fitted swept unseen} {
            set points [dict get $entry $key]
            if {[llength $points] == 0} {
                continue
            }
            lappend blocks "# $name $label\n[block $points "series $name $key"]"
            lappend clauses [format "%s index %d using 1:2 with points pointtype %d linecolor %d title %s" \
                [quoted $data] [expr {[llength $blocks] - 1}] $style $colour [quoted "$name $label"]]
        }

        # FIT LINE
        set logs [lmap point [dict get $entry fitted] {expr {log([lindex $point 0])}}]
        set ends {}
        foreach x [list [tcl::mathfunc::min {*}$logs] [tcl::mathfunc::max {*}$logs]] {
            lappend ends [format "%.9g %.6g" $x [expr {$tau * (log($Tw) - $x) * 1e12}]]
        }
        lappend blocks "# $name fit\n[join $ends \n]"
        lappend clauses [format "%s index %d using 1:2 with lines linewidth 2 linecolor %d title %s" \
            [quoted $data] [expr {[llength $blocks] - 1}] $colour \
            [quoted [format "%s fit, tau %.3g ps, Tw %.3g ns" $name [expr {$tau * 1e12}] [expr {$Tw * 1e9}]]]]
    }

    # SCRIPT
    lassign $picture_size width height
    set lines [list \
        "set terminal pngcairo size $width,$height noenhanced" \
        "set output [quoted $file]" \
        "set title [quoted $title]" \
        "set xlabel 'ln(delta t / 1 s)'" \
        "set ylabel 't_cq (ps)'" \
        "set grid" \
        "set offsets graph 0.02, graph 0.02, graph 0.05, graph 0.05" \
        "set key top right" \
        "plot [join $clauses ", \\\n    "]" \
        "unset output"]
    foreach {path text} [list $data [join $blocks \n\n\n] $script [join $lines \n]] {
        set channel [open $path w]
        puts $channel $text
        close $channel
    }

    # RUN
    # Any old picture is removed first, so a gnuplot that writes nothing is
    # caught by the size check.
    file delete -force $file
    # gnuplot 6.0 crashes on an empty HOME while it looks for its start-up
    # file, and a ~/.gnuplot would change the picture, so it gets a HOME of
    # its own.
    set home $root.home
    file mkdir $home
    if {[catch {exec env HOME=$home $program $script 2>@1} output options]} {
        regsub {\n?child process exited abnormally$} $output {} output
        error "mtbf: gnuplot failed on $script ([failure $options], HOME $home): [string trim $output]"
    }
    if {![file isfile $file] || [file size $file] == 0} {
        error "mtbf: gnuplot wrote no picture to $file"
    }
    return $file
}
