package require Tcl 8.6
package provide isotau::fit 1.0

namespace eval ::isotau::fit {
    namespace export line log_fit master predict unseen moves slave exponent
    variable dt_tolerance 1e-9     ;# dt against 10^-k, relative
    variable least_points 4        ;# in a fit range
    variable least_unseen 5        ;# strictly inside the fit range
    variable rounds 20             ;# of range and fit before the range must settle
    variable unseen_pct 5.0
    variable unseen_floor 2e-12    ;# s
    variable converged_pct 1.0
}

# INPUT CHECKS
# NaN and Inf pass string is double, so any value with an n in it is refused.
proc ::isotau::fit::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "fit: $what '$value' is not a number"
    }
    return $value
}

proc ::isotau::fit::positive {value what} {
    number $value $what
    if {!($value > 0)} {
        error "fit: $what $value is not positive"
    }
    return $value
}

# Entry of a list of dicts, with every key in KEYS a number.
proc ::isotau::fit::entry {entry keys where} {
    if {[catch {dict size $entry}]} {
        error "fit: $where is not a dict of keys and values"
    }
    foreach key $keys {
        if {![dict exists $entry $key]} {
            error "fit: $where has no $key"
        }
        number [dict get $entry $key] "$where $key"
    }
    return $entry
}

proc ::isotau::fit::decade {k dt where} {
    variable dt_tolerance
    positive $dt "$where dt"
    set expected [expr {pow(10.0, -$k)}]
    if {abs($dt - $expected) > $dt_tolerance * $expected} {
        error "fit: $where dt $dt is not 10^-$k"
    }
}

# One run {k dt tcq} with a positive clock to Q and dt equal to 10^-k.
# Returns the run's name with its k, for later messages.
proc ::isotau::fit::run_point {point where} {
    entry $point {k dt tcq} $where
    set where "$where (k [dict get $point k])"
    positive [dict get $point tcq] "$where tcq"
    decade [dict get $point k] [dict get $point dt] $where
    return $where
}

# Points {k dt tcq} with k strictly rising and dt equal to 10^-k.
proc ::isotau::fit::sweep_points {sweep name} {
    if {[catch {llength $sweep} count]} {
        error "fit: $name sweep is not a list"
    }
    if {$count == 0} {
        error "fit: $name sweep is empty"
    }
    set points {}
    set index 0
    foreach point $sweep {
        set where [run_point $point "$name sweep point $index"]
        set k [dict get $point k]
        set dt [dict get $point dt]
        if {$index > 0 && !($k > [dict get [lindex $points end] k])} {
            error "fit: $where does not rise from k [dict get [lindex $points end] k]"
        }
        lappend points [dict create k $k dt $dt tcq [dict get $point tcq]]
        incr index
    }
    return $points
}

# LEAST SQUARES
proc ::isotau::fit::line {xs ys} {
    if {[catch {llength $xs} count] || [catch {llength $ys} other]} {
        error "fit: line values are not lists"
    }
    if {$count != $other} {
        error "fit: line has $count x values and $other y values"
    }
    if {$count < 2} {
        error "fit: line through $count points, fewer than 2"
    }
    foreach x $xs y $ys {
        number $x "line x value"
        number $y "line y value"
    }
    if {[llength [lsort -unique -real $xs]] == 1} {
        error "fit: line x values are all [lindex $xs 0]"
    }

    set x_mean [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set y_mean [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $x_mean) * ($x - $x_mean)}]
        set sxy [expr {$sxy + ($x - $x_mean) * ($y - $y_mean)}]
    }
    set slope [expr {$sxy / $sxx}]
    list $slope [expr {$y_mean - $slope * $x_mean}]
}

# {tau Tw} of tcq against ln(dt), with Tw empty when tau is not positive.
proc ::isotau::fit::regress {points} {
    set xs {}
    set ys {}
    foreach point $points {
        lappend xs [expr {log([dict get $point dt])}]
        lappend ys [dict get $point tcq]
    }
    lassign [line $xs $ys] slope intercept
    set tau [expr {-$slope}]
    if {!($tau > 0)} {
        return [list $tau {}]
    }
    list $tau [expr {exp($intercept / $tau)}]
}

proc ::isotau::fit::log_fit {points} {
    if {[catch {llength $points}]} {
        error "fit: log_fit points are not a list"
    }
    set index 0
    foreach point $points {
        entry $point {dt tcq} "log_fit point $index"
        positive [dict get $point dt] "log_fit point $index dt"
        incr index
    }
    lassign [regress $points] tau Tw
    if {$Tw eq ""} {
        error "fit: log_fit points show no log tail (tau [format %.4g [expr {$tau * 1e12}]] ps)"
    }
    dict create tau $tau Tw $Tw
}

proc ::isotau::fit::predict {tau Tw dt} {
    positive $tau "predict tau"
    positive $Tw "predict Tw"
    positive $dt "predict dt"
    expr {$tau * log($Tw / $dt)}
}

# FIT RANGE
# {range stray}: the indices of the contiguous tail at or above THRESHOLD, and
# the k of the first point that drops below it after one at or above it.
proc ::isotau::fit::tail {points threshold} {
    set stray {}
    set above 0
    foreach point $points {
        set now [expr {[dict get $point tcq] >= $threshold}]
        if {$above && !$now} {
            set stray [dict get $point k]
            break
        }
        set above $now
    }
    set range {}
    for {set index [expr {[llength $points] - 1}]} {$index >= 0} {incr index -1} {
        if {!([dict get [lindex $points $index] tcq] >= $threshold)} {
            break
        }
        set range [linsert $range 0 $index]
    }
    list $range $stray
}

# Reason to refuse a range, or an empty string.
proc ::isotau::fit::range_refusal {range stray threshold} {
    variable least_points
    set level [format %.6g [expr {$threshold * 1e12}]]
    if {$stray ne ""} {
        return "point at k $stray falls below the threshold $level ps after a point at or above it"
    }
    if {[llength $range] < $least_points} {
        return "[llength $range] points at or above the threshold $level ps, fewer than $least_points"
    }
    return ""
}

proc ::isotau::fit::picked {points range} {
    lmap index $range {lindex $points $index}
}

proc ::isotau::fit::range_keys {points range} {
    set fitted [lmap point [picked $points $range] {dict get $point k}]
    dict create fitted $fitted first [lindex $fitted 0] last [lindex $fitted end] count [llength $fitted]
}

# MASTER
proc ::isotau::fit::master {sweep nominal} {
    variable rounds
    set points [sweep_points $sweep master]
    positive $nominal "master nominal"
    set result [dict create refused {} tau {} Tw {} nominal $nominal threshold {} \
        fitted {} first {} last {} count {} worst_residual {}]
    if {[llength $points] < 2} {
        dict set result refused "the sweep has 1 point, too few for a slope"
        return $result
    }

    # START FROM THE LAST TWO POINTS
    lassign [lrange $points end-1 end] previous last
    set tau [expr {([dict get $last tcq] - [dict get $previous tcq]) \
        / log([dict get $previous dt] / [dict get $last dt])}]
    if {!($tau > 0)} {
        dict set result refused [format "the last two points (k %s and %s) give tau %.4g ps, not positive" \
            [dict get $previous k] [dict get $last k] [expr {$tau * 1e12}]]
        return $result
    }

    # RANGE AND FIT UNTIL THE RANGE SETTLES
    set threshold [expr {$nominal + 2.0 * $tau}]
    lassign [tail $points $threshold] range stray
    set settled 0
    for {set round 1} {$round <= $rounds} {incr round} {
        dict set result threshold $threshold
        set reason [range_refusal $range $stray $threshold]
        if {$reason ne ""} {
            dict set result refused $reason
            return $result
        }
        lassign [regress [picked $points $range]] tau Tw
        if {$Tw eq ""} {
            dict set result refused [format "the points from k %s show no log tail (tau %.4g ps)" \
                [dict get [lindex $points [lindex $range 0]] k] [expr {$tau * 1e12}]]
            return $result
        }
        set threshold [expr {$nominal + 2.0 * $tau}]
        lassign [tail $points $threshold] next stray
        if {$next eq $range && $stray eq ""} {
            set settled 1
            break
        }
        set range $next
    }
    dict set result threshold $threshold
    if {!$settled} {
        set reason [range_refusal $next $stray $threshold]
        if {$reason eq ""} {
            set reason "the fit range has not settled after $rounds rounds"
        }
        dict set result refused $reason
        return $result
    }

    set worst 0.0
    foreach point [picked $points $range] {
        set residual [expr {abs([dict get $point tcq] - $tau * log($Tw / [dict get $point dt]))}]
        set worst [expr {max($worst, $residual)}]
    }
    dict merge $result [dict create tau $tau Tw $Tw worst_residual $worst] [range_keys $points $range]
}

# UNSEEN POINTS
# Points strictly between the first and last fitted k, and every point past
# the last, are judged, because MTBF extrapolates the log law deeper still.
# Points before the first fitted k lie where the nominal delay still counts,
# so their pass stays empty.
proc ::isotau::fit::unseen {fit points tau Tw} {
    variable unseen_pct
    variable unseen_floor
    variable least_unseen
    foreach key {first last} {
        if {![dict exists $fit $key] || [dict get $fit $key] eq ""} {
            error "fit: unseen needs the fitted $key k, and the fit has none"
        }
        number [dict get $fit $key] "unseen fit $key"
    }
    set first [dict get $fit first]
    set last [dict get $fit last]
    set fitted {}
    if {[dict exists $fit fitted]} {
        set fitted [dict get $fit fitted]
    }
    positive $tau "unseen tau"
    positive $Tw "unseen Tw"
    if {[catch {llength $points}]} {
        error "fit: the unseen runs are not a list"
    }

    set rows {}
    set worst {}
    set worst_ratio -1.0
    set failed 0
    set inside 0
    set past 0
    set index 0
    foreach point $points {
        set where [run_point $point "unseen run $index"]
        set k [dict get $point k]
        set dt [dict get $point dt]
        set tcq [dict get $point tcq]
        foreach used $fitted {
            if {$k == $used} {
                error "fit: $where was used by the fit"
            }
        }

        set predicted [predict $tau $Tw $dt]
        set error [expr {$predicted - $tcq}]
        set limit [expr {max($unseen_pct / 100.0 * $tcq, $unseen_floor)}]
        set place [expr {$k <= $first ? "before" : $k < $last ? "inside" : "past"}]
        set row [dict create k $k dt $dt tcq $tcq predicted $predicted error $error \
            error_pct [expr {100.0 * $error / $tcq}] limit $limit place $place pass {}]
        if {$place eq "inside"} {
            incr inside
        } elseif {$place eq "past"} {
            incr past
        }
        if {$place ne "before"} {
            dict set row pass [expr {abs($error) <= $limit}]
            if {![dict get $row pass]} {
                incr failed
            }
            set ratio [expr {abs($error) / $limit}]
            if {$ratio > $worst_ratio} {
                set worst_ratio $ratio
                set worst $row
            }
        }
        lappend rows $row
        incr index
    }
    if {$inside < $least_unseen} {
        error "fit: $inside unseen runs lie strictly inside k $first to $last, fewer than $least_unseen"
    }
    dict create rows $rows worst $worst failed $failed inside $inside past $past
}

# ROOM FOR THE UNSEEN POINTS
# A fit whose range holds fewer than least_unseen of the unseen runs strictly
# inside it cannot be checked, so it is refused. Returns the fit, refused or not.
proc ::isotau::fit::room {fit points} {
    variable least_unseen
    if {[dict get $fit refused] ne ""} {
        return $fit
    }
    set first [number [dict get $fit first] "room fit first"]
    set last [number [dict get $fit last] "room fit last"]
    set inside 0
    set index 0
    foreach point $points {
        entry $point {k} "unseen run $index"
        if {[dict get $point k] > $first && [dict get $point k] < $last} {
            incr inside
        }
        incr index
    }
    if {$inside < $least_unseen} {
        dict set fit refused "$inside unseen runs lie inside the fit range k $first to $last, fewer than $least_unseen"
    }
    return $fit
}

# CONVERGENCE
proc ::isotau::fit::moves {base others} {
    variable converged_pct
    positive $base "moves base tau"
    if {[catch {dict size $others} size]} {
        error "fit: moves runs are not a dict of names and taus"
    }
    if {$size == 0} {
        error "fit: moves has no run to compare with the base"
    }
    set result {}
    set converged 1
    dict for {name tau} $others {
        if {$name eq "converged"} {
            error "fit: moves run name 'converged' is reserved"
        }
        positive $tau "moves $name tau"
        set move [expr {100.0 * ($tau - $base) / $base}]
        dict set result $name [dict create tau $tau move_pct $move]
        if {!(abs($move) < $converged_pct)} {
            set converged 0
        }
    }
    dict set result converged $converged
}

# SLAVE
# A master that decides at the back edge shows on Q a nominal clock to Q
# later, so the slave's range starts 2 tau past the knee plus the nominal.
# The threshold is fixed by the master's tau, so the range needs no rounds.
proc ::isotau::fit::slave {sweep tau_master Tw t_knee nominal} {
    set points [sweep_points $sweep slave]
    positive $tau_master "slave tau_master"
    positive $Tw "slave Tw"
    positive $t_knee "slave t_knee"
    positive $nominal "slave nominal"
    set threshold [expr {$t_knee + $nominal + 2.0 * $tau_master}]
    set result [dict create refused {} tau_slave {} t_stall {} t_knee $t_knee nominal $nominal threshold $threshold \
        fitted {} first {} last {} count {} worst_residual {}]

    lassign [tail $points $threshold] range stray
    set reason [range_refusal $range $stray $threshold]
    if {$reason ne ""} {
        dict set result refused $reason
        return $result
    }

    set xs {}
    set ys {}
    foreach point [picked $points $range] {
        lappend xs [expr {log($Tw / [dict get $point dt])}]
        lappend ys [dict get $point tcq]
    }
    lassign [line $xs $ys] tau_slave offset
    if {!($tau_slave > 0)} {
        dict set result refused [format "the points from k %s show no log tail (tau_slave %.4g ps)" \
            [dict get [lindex $points [lindex $range 0]] k] [expr {$tau_slave * 1e12}]]
        return $result
    }

    set worst 0.0
    foreach x $xs y $ys {
        set worst [expr {max($worst, abs($y - $offset - $tau_slave * $x))}]
    }
    dict merge $result [range_keys $points $range] [dict create tau_slave $tau_slave \
        t_stall [expr {$offset + $tau_slave * $t_knee / $tau_master - $t_knee}] worst_residual $worst]
}

# MTBF EXPONENT
proc ::isotau::fit::exponent {model S} {
    if {[catch {dict size $model}]} {
        error "fit: exponent model is not a dict of keys and values"
    }
    foreach key {tau_master t_knee} {
        if {![dict exists $model $key]} {
            error "fit: exponent model has no $key"
        }
    }
    positive $S "exponent S"
    set tau_master [positive [dict get $model tau_master] "exponent tau_master"]
    set t_knee [dict get $model t_knee]
    if {$t_knee eq ""} {
        return [expr {$S / $tau_master}]
    }

    positive $t_knee "exponent t_knee"
    foreach key {tau_slave t_stall} {
        if {![dict exists $model $key]} {
            error "fit: exponent model with a knee has no $key"
        }
    }
    set tau_slave [positive [dict get $model tau_slave] "exponent tau_slave"]
    set t_stall [number [dict get $model t_stall] "exponent t_stall"]
    if {$S <= $t_knee} {
        return [expr {$S / $tau_master}]
    }
    expr {$t_knee / $tau_master + ($S - $t_knee - $t_stall) / $tau_slave}
}
