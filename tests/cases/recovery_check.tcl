namespace eval recovery_check {
    variable cell sky130_fd_sc_hd__dfrtp_4
    variable pin RESET_B
    variable clock CLK
    variable degrade_pct 10.0     ;# clock to Q may push out this far, %
    variable level_pct 10.0       ;# Q may move this far from a rail, % of supply
    variable stop_width 1e-12     ;# added to the written value, s
    variable inside_pct 30.0      ;# how far inside the written value, % of its size
    variable load 0.5e-15         ;# on Q, F
    variable step 2e-12
    variable reltol 1e-4
    variable clock_cross 6e-9     ;# clock edge at its threshold, s
    variable reference_lead 4e-9  ;# release ahead of the clock in the reference run, s
    variable settle 3e-9          ;# run time after the last edge has ended, s
}

# WRITTEN TABLES
# Written value of each release check at the middle point of its table, with
# the slews and thresholds the library states. The writer's constraint
# template puts the clock slew on index_1 and the release slew on index_2.
proc recovery_check::written {library} {
    variable cell
    variable pin
    variable clock
    if {![file isfile $library]} {
        error "no written library $library; run make cells and make sample"
    }
    set header [::isotau::liberty::header $library]
    set point [dict create \
        time [::isotau::liberty::unit_scale [::isotau::liberty::attribute $header time_unit] time] \
        vdd [Figure [::isotau::liberty::attribute $header nom_voltage] nom_voltage]]
    foreach name {input_threshold_pct_rise output_threshold_pct_rise slew_lower_threshold_pct_rise
            slew_upper_threshold_pct_rise slew_derate_from_library} {
        dict set point $name [Figure [::isotau::liberty::attribute $header $name] $name]
    }

    foreach type {recovery_rising removal_rising} {
        set found {}
        foreach group [::isotau::liberty::tables $library $cell] {
            if {[dict get $group pin] eq $pin && [dict get $group related_pin] eq $clock
                    && [dict get $group timing_type] eq $type} {
                lappend found $group
            }
        }
        if {[llength $found] != 1} {
            error "$library holds [llength $found] $type groups of $pin to $clock in $cell, not one"
        }
        set tables [dict get [lindex $found 0] tables]
        if {![dict exists $tables rise_constraint]} {
            error "$library: $type of $pin in $cell has no rise_constraint"
        }
        set table [dict get $tables rise_constraint]
        foreach axis {index_1 index_2} {
            if {![dict exists $table $axis] || [llength [dict get $table $axis]] % 2 != 1} {
                error "$library: $type of $pin in $cell has no middle point on $axis"
            }
        }
        set i [expr {[llength [dict get $table index_1]] / 2}]
        set j [expr {[llength [dict get $table index_2]] / 2}]
        set rows [dict get $table values]
        if {[llength $rows] != [llength [dict get $table index_1]]
                || [llength [lindex $rows $i]] != [llength [dict get $table index_2]]} {
            error "$library: $type of $pin in $cell has values that do not fill its axes"
        }
        set kind [lindex [split $type _] 0]
        dict set point $kind [Figure [lindex $rows $i $j] "$type value"]
        dict set point ${kind}_slews [list [lindex [dict get $table index_1] $i] [lindex [dict get $table index_2] $j]]
    }
    return $point
}

proc recovery_check::Figure {value what} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "$what '$value' is not a number"
    }
    expr {double($value)}
}

# OFFSETS
# Release ahead of the clock edge (recovery) or after it (removal), threshold
# to threshold, in seconds: the written value plus the stop width, or the
# written value moved inside by the inside percentage of its size.
proc recovery_check::offset {written time where} {
    variable stop_width
    variable inside_pct
    set value [expr {$written * $time}]
    switch -- $where {
        written { return [expr {$value + $stop_width}] }
        inside { return [expr {$value - $inside_pct / 100.0 * abs($value)}] }
    }
    error "offset '$where' is neither written nor inside"
}

# DECK
# D is held high and RESET_B low from the operating point, so Q starts
# cleared. RESET_B is released at RELEASE and CLK rises once at clock_cross,
# both at the input threshold, each as a straight ramp of its full swing.
proc recovery_check::deck {point netlist models title release release_slew clock_slew} {
    variable cell
    variable load
    variable step
    variable reltol
    variable clock_cross
    variable settle
    set vdd [dict get $point vdd]
    set fraction [expr {[dict get $point input_threshold_pct_rise] / 100.0}]
    set threshold [expr {$fraction * $vdd}]
    set q_threshold [expr {[dict get $point output_threshold_pct_rise] / 100.0 * $vdd}]
    set clock_ramp [ramp $point $clock_slew]
    set release_ramp [ramp $point $release_slew]
    set clock_start [expr {$clock_cross - $fraction * $clock_ramp}]
    set release_start [expr {$release - $fraction * $release_ramp}]
    if {$release_start <= 0 || $clock_start <= 0} {
        error "edges of $title start before the run does"
    }
    set stop [expr {max($clock_start + $clock_ramp, $release_start + $release_ramp) + $settle}]

    # PORTS
    set ports {}
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        error "$netlist has no subcircuit $cell"
    }
    set nodes {CLK clk D d RESET_B reset_b VGND vgnd VNB vnb VPB vpb VPWR vpwr Q q}
    set connections {}
    foreach port [regexp -all -inline {\S+} $ports] {
        if {![dict exists $nodes $port]} {
            error "$netlist: port $port of $cell is not driven here"
        }
        lappend connections [dict get $nodes $port]
    }
    if {[llength $connections] != [dict size $nodes]} {
        error "$netlist: $cell has [llength $connections] ports, not [dict size $nodes]"
    }

    set n ::isotau::deck::number
    set lines [list "* recovery probe: $cell $title" $models ".include \"$netlist\"" ""]
    lappend lines "vpwr vpwr 0 [$n $vdd]" "vpb vpb 0 [$n $vdd]" "vgnd vgnd 0 0" "vnb vnb 0 0" \
        "vd d 0 [$n $vdd]" \
        "vclk clk 0 pwl(0 0 [$n $clock_start] 0 [$n [expr {$clock_start + $clock_ramp}]] [$n $vdd])" \
        "vreset reset_b 0 pwl(0 0 [$n $release_start] 0 [$n [expr {$release_start + $release_ramp}]] [$n $vdd])" \
        "xdut $connections $cell" \
        "cq q 0 [$n $load]" \
        ".option klu method=gear reltol=[$n $reltol]" \
        ".control" \
        "set numdgt=16" \
        "tran [$n $step] [$n $stop] 0 [$n $step]" \
        "meas tran clock_cross when v(clk)=[$n $threshold] rise=1" \
        "meas tran release_cross when v(reset_b)=[$n $threshold] rise=1" \
        "meas tran q_before find v(q) at=[$n $clock_start]" \
        "meas tran q_peak max v(q) from=[$n $clock_start] to=[$n $stop]" \
        "let q_final = v(q)\[length(v(q)) - 1\]" \
        "let q_cross = 0" \
        "if q_final > [$n $q_threshold]" \
        "  meas tran q_rise when v(q)=[$n $q_threshold] rise=last" \
        "  let q_cross = q_rise" \
        "end" \
        "echo RESULT probe" \
        "print clock_cross release_cross q_before q_peak q_final q_cross" \
        "quit" \
        ".endc" \
        ".end"
    join $lines \n
}

# Full swing of a ramp whose slew is given between the slew thresholds
proc recovery_check::ramp {point slew} {
    set lower [dict get $point slew_lower_threshold_pct_rise]
    set upper [dict get $point slew_upper_threshold_pct_rise]
    expr {$slew * [dict get $point time] * [dict get $point slew_derate_from_library] * 100.0 / ($upper - $lower)}
}

# One run, its figures in seconds and volts: {clock release before peak final delay}.
# DELAY is clock to Q at their thresholds, empty when Q ends below its threshold.
proc recovery_check::run {point netlist models folder title release release_slew clock_slew} {
    set records [::isotau::ngspice::run $folder \
        [deck $point $netlist $models $title $release $release_slew $clock_slew] -expect {probe}]
    set values [dict get [lindex $records 0] values]
    set figures {}
    foreach name {clock_cross release_cross q_before q_peak q_final q_cross} {
        if {![dict exists $values $name]} {
            error "run $title printed no $name"
        }
        dict set figures $name [Figure [dict get $values $name] "$title $name"]
    }
    set delay ""
    if {[dict get $figures q_cross] > 0} {
        set delay [expr {[dict get $figures q_cross] - [dict get $figures clock_cross]}]
    }
    dict create clock [dict get $figures clock_cross] release [dict get $figures release_cross] \
        before [dict get $figures q_before] peak [dict get $figures q_peak] \
        final [dict get $figures q_final] delay $delay
}

# JUDGEMENT
proc recovery_check::pushout {delay reference} {
    foreach value [list $delay $reference] {
        Figure $value "clock to Q delay"
        if {!($value > 0)} {
            error "clock to Q delay $value is not positive"
        }
    }
    expr {100.0 * ($delay / $reference - 1.0)}
}

# Q sits within the level limit of the supply rail
proc recovery_check::high {level vdd} {
    variable level_pct
    expr {[Figure $level "Q level"] >= (1.0 - $level_pct / 100.0) * [Figure $vdd supply]}
}

# Q sits within the level limit of ground
proc recovery_check::low {level vdd} {
    variable level_pct
    expr {[Figure $level "Q level"] <= $level_pct / 100.0 * [Figure $vdd supply]}
}

# A released clear lets the clock capture D: Q ends high, pushed out by no
# more than the degrade limit.
proc recovery_check::captures {trial reference vdd} {
    variable degrade_pct
    if {![high [dict get $trial final] $vdd]} {
        return 0
    }
    expr {[pushout [dict get $trial delay] $reference] <= $degrade_pct}
}

# The clock edge stays blocked: Q never leaves ground by more than the level
# limit from the start of the clock edge to the end of the run.
proc recovery_check::blocks {trial vdd} {
    expr {[low [dict get $trial peak] $vdd] && [low [dict get $trial final] $vdd]}
}
