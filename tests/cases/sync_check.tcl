namespace eval sync_check {
    variable cell sky130_fd_sc_hd__dfxtp_1
    variable corner tt_025C_1v80
    variable analysis sync_CLK_D_fall
    variable old_state 1              ;# D falls, so both flops start at 1
    variable slew 30e-12              ;# clock and data, 20-80%, s
    variable slew_span 0.6            ;# share of the swing between the slew thresholds
    variable step 2e-12
    variable reltol 1e-4
    variable write_start 0.1e-9       ;# writing pulse, s
    variable write_high 0.5e-9
    variable cross 1.5e-9             ;# measured clock edge at its threshold, s
    variable settle 3e-9              ;# run time after the last edge has ended, s
    variable span 1e-13               ;# half width of both start brackets, s
    variable floor 1e-22              ;# bisection stop width, s
    variable halvings 60              ;# bisection limit
    variable level_pct 10.0           ;# a decided level lies this close to a rail, % of supply
    variable placement 0.1e-12        ;# edges land this close to where they were placed, s
    variable agreement_pct 2.0        ;# simulated window against the flow's
}

proc sync_check::Figure {value what} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "$what '$value' is not a number"
    }
    expr {double($value)}
}

# FLOW RESULT
# First row of the flow's synchronizer result: period, balance bracket and
# window, with the load on the second flop.
proc sync_check::flow {file} {
    if {![file isfile $file]} {
        error "no synchronizer result $file; run make $file"
    }
    set result [::isotau::measure::read_result $file]
    if {[catch {dict size $result}]} {
        error "$file: result is not a dict"
    }
    foreach key {direction load rows} {
        if {![dict exists $result $key]} {
            error "$file: result has no $key"
        }
    }
    if {[dict get $result direction] ne "fall"} {
        error "$file: result is of data [dict get $result direction], not fall"
    }
    set row [lindex [dict get $result rows] 0]
    if {[catch {dict size $row}]} {
        error "$file: first row is not a dict"
    }
    foreach key {period balance window} {
        if {![dict exists $row $key]} {
            error "$file: first row has no $key"
        }
    }
    set period [Figure [dict get $row period] "$file period"]
    set load [Figure [dict get $result load] "$file load"]
    foreach {value what} [list $period period $load load] {
        if {!($value > 0)} {
            error "$file: $what $value is not positive"
        }
    }
    set bracket [dict get $row balance]
    if {[llength $bracket] != 2} {
        error "$file: balance bracket '$bracket' is not two offsets"
    }
    lassign [lmap value $bracket {Figure $value "$file balance"}] low high
    if {!($high > $low)} {
        error "$file: balance bracket $low to $high s is empty"
    }
    dict create period $period load $load balance [expr {($low + $high) / 2.0}] \
        window [Figure [dict get $row window] "$file window"]
}

# STORED STATE
# Slave node levels of the old state, from the storage entry of the arc file
proc sync_check::codes {arcs state} {
    if {![file isfile $arcs]} {
        error "no arc file $arcs; run make discover"
    }
    set channel [open $arcs r]
    set lines [split [read $channel] \n]
    close $channel
    set text [join [lsearch -all -inline -not -regexp $lines {^\s*#}] \n]
    if {[catch {dict get $text storage state_codes $state} codes]} {
        error "$arcs gives no slave code for state $state"
    }
    if {[catch {dict size $codes}] || [dict size $codes] == 0} {
        error "$arcs: slave code '$codes' of state $state is not a dict of nodes and bits"
    }
    dict for {node bit} $codes {
        if {![regexp {^[A-Za-z0-9_]+$} $node] || $bit ni {0 1}} {
            error "$arcs: slave code '$codes' of state $state is not a dict of nodes and bits"
        }
    }
    return $codes
}

# WAVEFORMS
proc sync_check::ramp {} {
    variable slew
    variable slew_span
    expr {$slew / $slew_span}
}

# Writing pulse, the measured edge at cross, the back edge at cross + T/2 and,
# for a turn run, the second edge at cross + T held high to the end. Every
# edge crosses the midpoint half a ramp after it starts.
proc sync_check::clock {vdd period turn} {
    variable write_start
    variable write_high
    variable cross
    set ramp [ramp]
    set measured [expr {$cross - $ramp / 2.0}]
    set back [expr {$cross + $period / 2.0 - $ramp / 2.0}]
    set points [list 0 0 $write_start 0 [expr {$write_start + $ramp}] $vdd \
        [expr {$write_start + $ramp + $write_high}] $vdd [expr {$write_start + 2.0 * $ramp + $write_high}] 0 \
        $measured 0 [expr {$measured + $ramp}] $vdd $back $vdd [expr {$back + $ramp}] 0]
    if {$turn} {
        set second [expr {$cross + $period - $ramp / 2.0}]
        lappend points $second 0 [expr {$second + $ramp}] $vdd
    }
    set previous -1
    foreach {time level} $points {
        if {!($time > $previous)} {
            error "clock points [list $points] do not rise in time"
        }
        set previous $time
    }
    return $points
}

proc sync_check::stop {period} {
    variable cross
    variable settle
    expr {$cross + $period + [ramp] / 2.0 + $settle}
}

# DECK
proc sync_check::ports {netlist} {
    variable cell
    if {![file isfile $netlist]} {
        error "no extracted netlist $netlist; run make extract"
    }
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        error "$netlist has no subcircuit $cell"
    }
    set ports [regexp -all -inline {\S+} $ports]
    if {[lsort $ports] ne [lsort {CLK D Q VGND VNB VPB VPWR}]} {
        error "$netlist: $cell has ports [list $ports], not CLK D Q and the four rails"
    }
    return $ports
}

# Lines of one bracket end of KIND (balance, turn), where the deciding output
# is OUTPUT and the data crosses at cross - x
proc sync_check::end_lines {kind end output vdd} {
    variable step
    set n ::isotau::deck::number
    set mid [$n [expr {$vdd / 2.0}]]
    set lines [list "let x = center [expr {$end eq "capture" ? "+" : "-"}] span" \
        "let edge = cross - x - 0.5 * ramp" \
        "let data\[2\] = edge" \
        "let data\[4\] = edge + ramp" \
        "alter @vd\[pwl\] = data" \
        "tran [$n $step] \$&stop 0 [$n $step]" \
        "let offset = x" \
        "let final = v($output)\[length(v($output)) - 1\]" \
        "meas tran clock_at when v(clk)=$mid rise=2" \
        "meas tran data_at when v(d)=$mid fall=1" \
        "meas tran first_before find v(first_q) at=clock_start" \
        "meas tran second_before find v(q) at=clock_start"]
    set printed "offset final clock_at data_at first_before second_before"
    if {$kind eq "turn"} {
        lappend lines "meas tran held find v(q) at=second_start"
        append printed " held"
    }
    lappend lines "echo RESULT end $kind $end" "print $printed" "destroy all" ""
    return $lines
}

# The decision is the side of the supply midpoint where the deciding output
# ends. D falls, so an output that ends low has captured.
proc sync_check::bisection_lines {kind output vdd} {
    variable halvings
    variable step
    variable floor
    set n ::isotau::deck::number
    list "let low = center - span" \
        "let high = center + span" \
        "let n = 0" \
        "while n < $halvings" \
        "  let x = (low + high) / 2" \
        "  let edge = cross - x - 0.5 * ramp" \
        "  let data\[2\] = edge" \
        "  let data\[4\] = edge + ramp" \
        "  alter @vd\[pwl\] = data" \
        "  tran [$n $step] \$&stop 0 [$n $step]" \
        "  let final = v($output)\[length(v($output)) - 1\]" \
        "  if final < [$n [expr {$vdd / 2.0}]]" \
        "    let high = x" \
        "  else" \
        "    let low = x" \
        "  end" \
        "  destroy all" \
        "  let n = n + 1" \
        "  if high - low < [$n $floor]" \
        "    break" \
        "  end" \
        "end" \
        "echo RESULT bisection $kind" \
        "print low high n" \
        ""
}

proc sync_check::deck {flow vdd models netlist codes} {
    variable cell
    variable reltol
    variable cross
    variable span
    set n ::isotau::deck::number
    set period [dict get $flow period]
    set ramp [ramp]
    set turn_clock [clock $vdd $period 1]

    # INSTANCES
    set first {CLK clk D d Q first_q VGND vgnd VNB vnb VPB vpb VPWR vpwr}
    set second [dict replace $first D first_q Q q]
    set ports [ports $netlist]
    set sets {}
    foreach instance {xfirst xsecond} {
        dict for {node bit} $codes {
            lappend sets "v($instance.$node)=[$n [expr {$bit ? $vdd : 0.0}]]"
        }
    }

    set lines [list "* isotau synchronizer check: $cell, D fall" $models ".include \"$netlist\"" "" \
        "vpwr vpwr 0 [$n $vdd]" "vpb vpb 0 [$n $vdd]" "vgnd vgnd 0 0" "vnb vnb 0 0" \
        "vclk clk 0 pwl(0 0 1 0)" "vd d 0 pwl(0 0 1 0)" \
        "xfirst [lmap port $ports {dict get $first $port}] $cell" \
        "xsecond [lmap port $ports {dict get $second $port}] $cell" \
        "cq q 0 [$n [dict get $flow load]]" \
        ".ic [join $sets]" \
        ".option klu method=gear reltol=[$n $reltol]" \
        ".control" \
        "set numdgt=16" \
        [::isotau::deck::vector balance_clock [clock $vdd $period 0]] \
        [::isotau::deck::vector turn_clock $turn_clock]]

    # RUN STATE
    # Vectors made before the first tran sit in the const plot and so live
    # through destroy all.
    lappend lines "let stop = [$n [stop $period]]" \
        "let ramp = [$n $ramp]" \
        "let cross = [$n $cross]" \
        "let clock_start = [$n [expr {$cross - $ramp / 2.0}]]" \
        "let second_start = [$n [lindex $turn_clock end-3]]" \
        "let center = [$n [dict get $flow balance]]" \
        "let span = [$n $span]" \
        "let x = 0" "let n = 0" "let low = 0" "let high = 0" "let edge = 0" "let offset = 0" "let final = 0" \
        "let data = vector(6)" \
        "let data\[0\] = 0" "let data\[1\] = [$n $vdd]" \
        "let data\[2\] = 0" "let data\[3\] = [$n $vdd]" \
        "let data\[4\] = 0" "let data\[5\] = 0" ""

    # BALANCE
    lappend lines "alter @vclk\[pwl\] = balance_clock"
    foreach end {capture keep} {
        lappend lines {*}[end_lines balance $end first_q $vdd]
    }
    lappend lines {*}[bisection_lines balance first_q $vdd]

    # TURN
    lappend lines "alter @vclk\[pwl\] = turn_clock"
    foreach end {capture keep} {
        lappend lines {*}[end_lines turn $end q $vdd]
    }
    lappend lines {*}[bisection_lines turn q $vdd]
    lappend lines "quit" ".endc" ".end"
    join $lines \n
}

proc sync_check::keys {} {
    list {end balance capture} {end balance keep} {bisection balance} \
        {end turn capture} {end turn keep} {bisection turn}
}

# RUN
# Printed values by record key, as numbers
proc sync_check::run {flow vdd models netlist codes folder} {
    set records [::isotau::ngspice::run $folder [deck $flow $vdd $models $netlist $codes] -expect [keys]]
    set figures {}
    foreach record $records {
        set key [dict get $record key]
        if {[dict exists $figures $key]} {
            error "$folder: RESULT $key printed twice"
        }
        dict set figures $key [dict map {name value} [dict get $record values] {
            Figure $value "$folder $key $name"
        }]
    }
    return $figures
}

# JUDGEMENT
# Level of a node at the end of a run or before an edge: 1 at the new state
# (low, since D falls), 0 at the old, and an error in between.
proc sync_check::state {level vdd what} {
    variable level_pct
    set level [Figure $level $what]
    set margin [expr {$level_pct / 100.0 * $vdd}]
    if {$level <= $margin} {
        return 1
    }
    if {$level >= $vdd - $margin} {
        return 0
    }
    error "$what is at $level V, between the rails and undecided"
}

proc sync_check::value {figures key name} {
    if {![dict exists $figures $key $name]} {
        error "RESULT $key has no $name"
    }
    Figure [dict get $figures $key $name] "RESULT $key $name"
}

# Every bracket end is checked before the bisections are read: it ran at its
# offset with both edges where they were placed, both flops held the old
# state before the measured edge, a turn end had the second flop still old
# before its own edge, and the capture end took the new state where the keep
# end kept the old one. Returns the window with both brackets.
proc sync_check::replay {figures flow vdd} {
    variable cross
    variable span
    variable floor
    variable halvings
    variable placement
    set center [dict get $flow balance]
    set middles {}
    foreach kind {balance turn} {
        foreach end {capture keep} {
            set key "end $kind $end"
            set offset [expr {$end eq "capture" ? $center + $span : $center - $span}]
            set printed [value $figures $key offset]
            if {abs($printed - $offset) > 1e-9 * $span} {
                error "$key ran at an offset of $printed s, not $offset s"
            }
            set clock [value $figures $key clock_at]
            set data [value $figures $key data_at]
            if {abs($clock - $cross) > $placement} {
                error "$key: the measured clock edge crosses at $clock s, placed at $cross s"
            }
            if {abs(($clock - $data) - $offset) > $placement} {
                error "$key: data crosses [expr {$clock - $data}] s ahead of the clock, placed $offset s ahead"
            }
            set names {first_before "the first flop before the measured edge" second_before "the second flop before the measured edge"}
            if {$kind eq "turn"} {
                lappend names held "the second flop before its second edge"
            }
            foreach {name where} $names {
                if {[state [value $figures $key $name] $vdd "$key: $where"]} {
                    error "$key: $where has left the old state"
                }
            }
            set captured [state [value $figures $key final] $vdd "$key: the deciding output at the end"]
            if {$captured != ($end eq "capture")} {
                error "$key: the deciding output ends in the [expr {$captured ? "new" : "old"}] state"
            }
        }

        set key "bisection $kind"
        set low [value $figures $key low]
        set high [value $figures $key high]
        set count [value $figures $key n]
        if {!($high > $low)} {
            error "$key: bracket $low to $high s is empty"
        }
        if {$low < $center - $span || $high > $center + $span} {
            error "$key: bracket $low to $high s lies outside its start bracket"
        }
        if {!($high - $low < $floor)} {
            error "$key: bracket of [expr {$high - $low}] s after $count of $halvings halvings is not under $floor s"
        }
        dict set middles $kind [expr {($low + $high) / 2.0}]
        dict set middles ${kind}_bracket [list $low $high]
        dict set middles ${kind}_halvings [expr {int($count)}]
    }
    dict set middles window [expr {[dict get $middles turn] - [dict get $middles balance]}]
    dict set middles transients [expr {4 + [dict get $middles balance_halvings] + [dict get $middles turn_halvings]}]
    return $middles
}

# Simulated window against the flow's: the same sign and within the
# agreement limit of the flow's size
proc sync_check::agrees {window reference} {
    variable agreement_pct
    set window [Figure $window "simulated window"]
    set reference [Figure $reference "flow window"]
    if {$reference == 0} {
        error "flow window is zero, so no agreement can be judged"
    }
    expr {$window * $reference > 0 && abs($window - $reference) <= $agreement_pct / 100.0 * abs($reference)}
}

proc sync_check::difference_pct {window reference} {
    expr {100.0 * ($window / $reference - 1.0)}
}
