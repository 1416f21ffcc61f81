package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require isotau::measure

# CELLS
set dff_arcs {
    cell dff kind flip_flop
    rails {VGND primary_ground VNB pwell VPB nwell VPWR primary_power}
    pins {CLK {direction input role clock pg {VPWR VGND}} D {direction input role data pg {VPWR VGND}}
          Q {direction output function IQ pg {VPWR VGND}}}
    group {type ff names {IQ IQ_N} clocked_on CLK next_state D}
    store {0 {D 0} 1 {D 1}}
    clock {pin CLK active rise}
    arcs {
        {pin D related_pin CLK timing_type setup_rising sides {{}}}
        {pin D related_pin CLK timing_type hold_rising sides {{}}}
        {pin CLK related_pin CLK timing_type min_pulse_width sides {{}}}
    }
}
set edff_arcs {
    cell edff kind flip_flop
    rails {VGND primary_ground VNB pwell VPB nwell VPWR primary_power}
    pins {CLK {direction input role clock pg {VPWR VGND}} D {direction input role data pg {VPWR VGND}}
          DE {direction input role data_enable pg {VPWR VGND}} Q {direction output function IQ_N pg {VPWR VGND}}}
    group {type ff names {IQ IQ_N} clocked_on CLK next_state "(D&DE) | (IQ&!DE)"}
    store {0 {D 0 DE 1} 1 {D 1 DE 1}}
    clock {pin CLK active rise}
    arcs {}
}

proc context {arcs} {
    dict create cell [dict get $arcs cell] corner tt vdd 1.8 netlist /none.spice \
        ports {CLK D VGND VNB VPB VPWR Q} models "* models" arcs $arcs \
        time 1e-9 capacitance 1e-12 power 1e-9 span 0.6 reltol 1e-4 step 2e-12 \
        v_in_rise 0.9 v_in_fall 0.9 v_out_rise 0.9 v_out_fall 0.9 \
        init_ramp [expr {0.01e-9 / 0.6}]
}
set dff [context $dff_arcs]
set setup {pin D related_pin CLK timing_type setup_rising sides {{}}}
set hold {pin D related_pin CLK timing_type hold_rising sides {{}}}

# The same flip-flop with Q_N as a second output
set dff_qn $dff
dict set dff_qn arcs pins Q_N {direction output function IQ_N pg {VPWR VGND}}
dict set dff_qn ports {CLK D VGND VNB VPB VPWR Q Q_N}

# HELPERS
# ok when VALUE is within TOLERANCE of EXPECTED, relative, else both values
proc agrees {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value, expected $expected"
}

proc in_ps {values} {
    lmap value $values {format %.5f [expr {$value * 1e12}]}
}

# Times at which the piecewise linear POINTS cross LEVEL, in either direction
proc crossings {points level} {
    set found {}
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {($v0 - $level) * ($v1 - $level) < 0} {
            lappend found [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
        }
    }
    return $found
}

# Value of the control line 'let NAME = VALUE' in deck TEXT
proc deck_value {text name} {
    set pattern "^let [string map {\[ \\\[ \] \\\]} $name] = (\\S+)$"
    if {![regexp -line $pattern $text -> value]} {
        error "deck has no line let $name"
    }
    return $value
}

set sweep_decades [::isotau::measure::decades 10.0 16.0 0.5]
set all_decades [concat $sweep_decades [::isotau::measure::unseen_decades $sweep_decades 18.0]]
set nominal 300e-12
set meta_times [::isotau::measure::meta_timeline $dff $nominal {}]

# DECADES
test meta-decades-1 {sweep from 10 to 16 by 0.5} -body {
    ::isotau::measure::decades 10.0 16.0 0.5
} -result {10.0 10.5 11.0 11.5 12.0 12.5 13.0 13.5 14.0 14.5 15.0 15.5 16.0}
test meta-decades-2 {unseen points at the 12 midpoints, then quarter decades to k 18} -body {
    ::isotau::measure::unseen_decades [::isotau::measure::decades 10.0 16.0 0.5] 18.0
} -result {10.25 10.75 11.25 11.75 12.25 12.75 13.25 13.75 14.25 14.75 15.25 15.75 16.25 16.5 16.75 17.0 17.25 17.5 17.75 18.0}
test meta-decades-3 {quarter decades of the back-edge sweep} -body {
    set found [::isotau::measure::decades 10.0 16.0 0.25]
    list [llength $found] [lindex $found 1] [lindex $found end]
} -result {25 10.25 16.0}
test meta-decades-4 {range that runs backwards fails} -body {
    ::isotau::measure::decades 16.0 10.0 0.5
} -returnCodes error -result {decades from 16.0 to 10.0 by 0.5 is empty}
test meta-decades-5 {zero step fails} -body {
    ::isotau::measure::decades 10.0 16.0 0
} -returnCodes error -result {decades from 10.0 to 16.0 by 0 is empty}
test meta-decades-6 {range off the step fails} -body {
    ::isotau::measure::decades 10.0 16.1 0.5
} -returnCodes error -result {decades from 10.0 to 16.1 do not fall on steps of 0.5}
test meta-decades-7 {deepest unseen point just short of a quarter decade past the sweep fails} -body {
    ::isotau::measure::unseen_decades $sweep_decades 16.2
} -returnCodes error -result {deepest unseen point k 16.2 lies less than a quarter decade past the sweep's last k 16.0}
test meta-decades-8 {deepest unseen point a quarter decade past the sweep} -body {
    lrange [::isotau::measure::unseen_decades $sweep_decades 16.25] end-1 end
} -result {15.75 16.25}
test meta-decades-9 {sweep ending at k 15 with the deepest unseen point at k 16} -body {
    ::isotau::measure::unseen_decades [::isotau::measure::decades 10.0 15.0 0.5] 16.0
} -result {10.25 10.75 11.25 11.75 12.25 12.75 13.25 13.75 14.25 14.75 15.25 15.5 15.75 16.0}
test meta-decades-10 {deepest unseen point off the quarter decades fails} -body {
    ::isotau::measure::unseen_decades $sweep_decades 17.1
} -returnCodes error -result {decades from 16.25 to 17.1 do not fall on steps of 0.25}
test meta-decades-11 {garbled deepest unseen point fails} -body {
    ::isotau::measure::unseen_decades $sweep_decades 18.O
} -returnCodes error -result {deepest unseen point k '18.O' is not a number}

# RESOLVED LEVEL
# 10% of a 1.8 V supply from the new rail
test meta-resolved-1 {rising output resolves at 1.62 V, falling at 0.18 V} -body {
    list [agrees [::isotau::measure::resolved_level $dff 1] 1.62 1e-12] \
        [agrees [::isotau::measure::resolved_level $dff 0] 0.18 1e-12]
} -result {ok ok}
test meta-resolved-2 {supply missing from the context fails} -body {
    ::isotau::measure::resolved_level [dict remove $dff vdd] 1
} -returnCodes error -match glob -result {*vdd*}

# TIMELINE
# Slew 30 ps over the 0.6 span is a 50 ps ramp. Nominal clock to Q 300 ps:
#   far      = (2 * 50 + 300) * 1.0234567 = 409.38268 ps, near the negative
#   window   = 2 * 300 + 50 = 650 ps
#   start    = 50, return = 50 + 50 + 650 = 750, phase = 750 + 50 = 800 ps
#   cross    = 800 + 2 * 50 + 409.38268 = 1309.38268 ps
#   decision = 16 * 300 = 4800 ps, stop = 1309.38268 + 4800 = 6109.38268 ps
test meta-timeline-1 {every time against the hand values} -body {
    set times [::isotau::measure::meta_timeline $dff 300e-12 {}]
    list [in_ps [lmap key {ramp far near window start return phase cross decision stop} {dict get $times $key}]] \
        [dict get $times high]
} -result {{50.00000 409.38268 -409.38268 650.00000 50.00000 750.00000 800.00000 1309.38268 4800.00000 6109.38268} {}}
test meta-timeline-2 {zero nominal fails} -body {
    ::isotau::measure::meta_timeline $dff 0 {}
} -returnCodes error -result {nominal clock to Q '0' is not a positive number}
test meta-timeline-3 {negative nominal fails} -body {
    ::isotau::measure::meta_timeline $dff -300e-12 {}
} -returnCodes error -result {nominal clock to Q '-300e-12' is not a positive number}
test meta-timeline-3a {nominal that is not a number fails} -body {
    ::isotau::measure::meta_timeline $dff abc {}
} -returnCodes error -result {nominal clock to Q 'abc' is not a positive number}
test meta-timeline-4 {high time just shorter than the 50 ps ramp fails} -body {
    ::isotau::measure::meta_timeline $dff 300e-12 49e-12
} -returnCodes error -result {clock high time 49e-12 s lies outside the ramp 5e-11 s and the decision time 4.8e-9 s}
test meta-timeline-5 {high time just past the 4.8 ns decision time fails} -body {
    ::isotau::measure::meta_timeline $dff 300e-12 4801e-12
} -returnCodes error -match glob -result {clock high time 4801e-12 s lies outside*}
test meta-timeline-6 {high times just inside both limits} -body {
    list [dict get [::isotau::measure::meta_timeline $dff 300e-12 51e-12] high] \
        [dict get [::isotau::measure::meta_timeline $dff 300e-12 2999e-12] high]
} -result {51e-12 2999e-12}

# CLOCK WAVEFORM
# Writing edge from 50 to 100 ps, back from 750 to 800 ps. At 50% the measured
# edge starts half a ramp before the cross, 1309.38268 - 25 = 1284.38268 ps,
# and the back edge after 500 ps high starts at 1809.38268 - 25 = 1784.38268 ps.
test meta-clock-1 {clock held high to the end of the run} -body {
    set points [::isotau::measure::meta_clock $dff $meta_times rise]
    list [in_ps [lmap {t v} $points {set t}]] [lmap {t v} $points {set v}]
} -result {{0.00000 50.00000 100.00000 750.00000 800.00000 1284.38268 1334.38268} {0 0 1.8 1.8 0 0 1.8}}
test meta-clock-2 {back edge after 500 ps high} -body {
    set times [::isotau::measure::meta_timeline $dff 300e-12 500e-12]
    set points [::isotau::measure::meta_clock $dff $times rise]
    list [in_ps [lmap {t v} $points {set t}]] [lmap {t v} $points {set v}]
} -result {{0.00000 50.00000 100.00000 750.00000 800.00000 1284.38268 1334.38268 1784.38268 1834.38268} {0 0 1.8 1.8 0 0 1.8 1.8 0}}
test meta-clock-3 {both measured edges cross 50% at cross and cross plus high} -body {
    set times [::isotau::measure::meta_timeline $dff 300e-12 500e-12]
    in_ps [crossings [::isotau::measure::meta_clock $dff $times rise] 0.9]
} -result {75.00000 775.00000 1309.38268 1809.38268}
# A threshold of 0.72 V sits 40% into a rising ramp and 60% into a falling
# one, so a back edge placed with the rising fraction crosses 10 ps late.
test meta-clock-4 {unequal crossing fractions of the two edges} -body {
    set ctx $dff
    dict set ctx v_in_rise 0.72
    dict set ctx v_in_fall 0.72
    set times [::isotau::measure::meta_timeline $ctx 300e-12 500e-12]
    in_ps [lrange [crossings [::isotau::measure::meta_clock $ctx $times rise] 0.72] end-1 end]
} -result {1309.38268 1809.38268}
test meta-clock-5 {falling active edge idles high} -body {
    set times [::isotau::measure::meta_timeline $dff 300e-12 500e-12]
    set points [::isotau::measure::meta_clock $dff $times fall]
    list [lmap {t v} $points {set v}] [in_ps [lrange [crossings $points 0.9] 2 end]]
} -result {{1.8 1.8 0 0 1.8 1.8 0 0 1.8} {1309.38268 1809.38268}}

# SWEEP DECK
proc sweep_deck {{ctx {}} {direction rise} {load 1.7e-15}} {
    if {$ctx eq ""} {
        set ctx $::dff
    }
    ::isotau::measure::meta_deck $ctx $::setup $direction $::meta_times $load $::all_decades
}
test meta-deck-1 {no placeholder left over} -body {
    regexp -all {@[A-Za-z_][A-Za-z0-9_]*@} [sweep_deck]
} -result 0
test meta-deck-2 {decades hold every k in run order} -body {
    set text [sweep_deck]
    set found [list [deck_value $text decades]]
    for {set index 0} {$index < [llength $all_decades]} {incr index} {
        if {[deck_value $text decades\[$index\]] != [lindex $all_decades $index]} {
            lappend found $index
        }
    }
    return $found
} -result {vector(33)}
# 10^-11 reads 9.9999999999999994e-12 at 17 digits and 10^-10.5 3.1622776601683794e-11
test meta-deck-3 {deltas hold 10^-k with 17 digits} -body {
    set text [sweep_deck]
    set found [list [deck_value $text deltas] [deck_value $text deltas\[1\]] [deck_value $text deltas\[2\]]]
    set index 0
    foreach k $all_decades {
        set written [deck_value $text deltas\[$index\]]
        if {$written ne [format %.17g [expr {pow(10.0, -$k)}]] || $written != pow(10.0, -$k)} {
            lappend found "k $k: $written"
        }
        incr index
    }
    return $found
} -result {vector(33) 3.1622776601683794e-11 9.9999999999999994e-12}
test meta-deck-4 {bracket, stop and point count from the timeline} -body {
    set text [sweep_deck]
    list [expr {[deck_value $text high] == [dict get $meta_times far]}] \
        [expr {[deck_value $text low] == [dict get $meta_times near]}] \
        [expr {[deck_value $text stop] == [dict get $meta_times stop]}] \
        [expr {[deck_value $text cross] == [dict get $meta_times cross]}] \
        [regexp -line {^while i < 33$} $text] [regexp -line {^while n < 60$} $text] \
        [regexp -line {^  if width < 1e-22$} $text]
} -result {1 1 1 1 1 1 1}
test meta-deck-5 {load on every output} -body {
    set text [sweep_deck $dff_qn]
    list [regexp -all -line {^cload_} $text] [regexp -line {^cload_q q 0 1.7e-15$} $text] \
        [regexp -line {^cload_q_n q_n 0 1.7e-15$} $text]
} -result {2 1 1}
test meta-deck-6 {the load given and no other} -body {
    set lines [regexp -all -inline -line {^cload_.*$} [sweep_deck $dff rise 2.25e-15]]
    list [llength $lines] [lrange [lindex $lines 0] 0 2] [expr {[lindex $lines 0 3] == 2.25e-15}]
} -result {1 {cload_q q 0} 1}
test meta-deck-7 {falling data keeps the offsets whose output ends low} -body {
    set rise [sweep_deck]
    set fall [sweep_deck $dff fall]
    list [regexp -all {if 1 \* \(final - } $rise] [regexp -all {if -1 \* \(final - } $fall] \
        [regexp -line {^let data\[9\] = 0$} $fall] [regexp -line {^let data\[9\] = 1.8$} $rise]
} -result {2 2 1 1}
test meta-deck-8 {hold arc is refused} -body {
    ::isotau::measure::meta_deck $dff $hold rise $meta_times 1.7e-15 $all_decades
} -returnCodes error -result {arc CLK->D hold_rising is not the setup arc that metastability is written to}

# Levels at which the far end and the sweep points read clock to Q
proc tcq_levels {text} {
    set far [regexp -all -inline -line {^meas tran tcq trig v\(clk\) val=\S+ rise=1 td=clock_start targ v\(q\) val=(\S+) cross=last td=clock_start$} $text]
    set swept [regexp -all -inline -line {^\s+meas tran tcq trig v\(clk\) val=\S+ rise=1 td=clock_start targ v\(q\) val=(\S+) cross=last td=clock_start$} $text]
    list [regexp -all -line {meas tran tcq} $text] [lmap {line level} $far {set level}] [lmap {line level} $swept {set level}]
}
test meta-deck-9 {rising output reads clock to Q at 1.62 V in the sweep and at the far end} -body {
    lassign [tcq_levels [sweep_deck]] count far swept
    list $count [llength $far] [agrees $far 1.62 1e-12] [llength $swept] [agrees $swept 1.62 1e-12]
} -result {2 1 ok 1 ok}
test meta-deck-10 {falling output reads clock to Q at 0.18 V in the sweep and at the far end} -body {
    lassign [tcq_levels [sweep_deck $dff fall]] count far swept
    list $count [llength $far] [agrees $far 0.18 1e-12] [llength $swept] [agrees $swept 0.18 1e-12]
} -result {2 1 ok 1 ok}

# RESULT RECORDS
# A sweep run as ngspice prints it: bracket ends at +-409 ps, a balance
# bracket of -1 ps to 3 ps after 60 halvings, and each point at 300 ps or on
# the law 70 ps * ln(0.35 ns / dt), whichever is longer.
proc printed {value} {
    format %.15e $value
}

proc run_records {expected decades} {
    set far [dict get $::meta_times far]
    if {$expected} {
        lassign {1.799 0.001} new old
    } else {
        lassign {0.001 1.799} new old
    }
    set records [list \
        [dict create key {end far} values [dict create offset [printed $far] final [printed $new] \
            before [printed $old] tcq [printed 300e-12]]] \
        [dict create key {end near} values [dict create offset [printed -$far] final [printed $old] \
            before [printed $old]]] \
        [dict create key balance values [dict create low [printed -1e-12] high [printed 3e-12] \
            n [printed 60] balance [printed 1e-12]]]]
    set index 0
    foreach k $decades {
        set dt [expr {pow(10.0, -$k)}]
        set tcq [expr {max(300e-12, 70e-12 * log(0.35e-9 / $dt))}]
        lappend records [dict create key [list point $index] values [dict create k [printed $k] \
            dt [printed $dt] offset [printed [expr {1e-12 + $dt}]] final [printed $new] \
            before [printed $old] tcq [printed $tcq]]]
        incr index
    }
    return $records
}

# RECORDS with value NAME of the record KEY set to VALUE
proc altered {records key name value} {
    lmap record $records {
        if {[dict get $record key] eq $key} {
            dict set record values $name $value
        }
        set record
    }
}

proc without {records key} {
    lmap record $records {
        if {[dict get $record key] eq $key} {
            continue
        }
        set record
    }
}

proc replay {records {direction rise}} {
    set levels [::isotau::measure::constraint_levels $::dff $::setup $direction]
    ::isotau::measure::meta_replay $::dff $levels $::meta_times $records $::all_decades 13 base
}
set rise_records [run_records 1 $all_decades]
set fall_records [run_records 0 $all_decades]

# REPLAY OF A GOOD RUN
# Balance (-1 + 3) / 2 = 1 ps. At k 16 the law gives
# 70 ps * ln(0.35e-9 * 1e16) = 70 ps * 15.06827 = 1054.78 ps.
test meta-replay-1 {nominal, balance and halvings} -body {
    set found [replay $rise_records]
    list [agrees [dict get $found nominal] 300e-12 1e-12] [agrees [dict get $found balance] 1e-12 1e-12] \
        [dict get $found halvings] [llength [dict get $found bracket]]
} -result {ok ok 60 2}
# LATCH
# A latch's far end gives D to Q from the data edge, 300 ps here, and the
# nominal is that less the balance offset of 1 ps: 299 ps.
set latch $dff
dict set latch arcs group {type latch names {IQ IQ_N} enable !CLK data_in D}
dict set latch arcs clock {pin CLK active rise opens fall}
test meta-latch-1 {latch nominal is the far end's D to Q less the balance offset} -body {
    set levels [::isotau::measure::constraint_levels $latch $setup rise]
    set found [::isotau::measure::meta_replay $latch $levels $meta_times $rise_records $all_decades 13 base]
    agrees [dict get $found nominal] 299e-12 1e-15
} -result ok
test meta-latch-1a {a latch whose D to Q falls just short of the 1 ps balance offset fails} -body {
    set levels [::isotau::measure::constraint_levels $latch $setup rise]
    set records [altered $rise_records {end far} tcq [printed 0.999e-12]]
    ::isotau::measure::meta_replay $latch $levels $meta_times $records $all_decades 13 base
} -returnCodes error -match glob -result {base: the latch's data to Q at the far end, less the balance offset 1.0*e-12 s, leaves a nominal of -*}
test meta-latch-1b {a latch whose D to Q just exceeds the balance offset passes} -body {
    set levels [::isotau::measure::constraint_levels $latch $setup rise]
    set records [altered $rise_records {end far} tcq [printed 1.001e-12]]
    set found [::isotau::measure::meta_replay $latch $levels $meta_times $records $all_decades 13 base]
    agrees [dict get $found nominal] 1e-15 1e-6
} -result ok
test meta-latch-2 {latch far end measures from the data edge, a flip-flop's from the clock edge, both to 0.18 V} -body {
    set latch_levels [::isotau::measure::constraint_levels $latch $setup fall]
    set flop_levels [::isotau::measure::constraint_levels $dff $setup fall]
    list [regexp {^meas tran before find v\(q\) at=data_start\nmeas tran tcq trig v\(d\) val=0.9\d* fall=1 td=data_start targ v\(q\) val=0.17999\d* cross=last td=data_start$} \
            [::isotau::measure::meta_far $latch $latch_levels]] \
        [regexp {^meas tran before find v\(q\) at=clock_start\nmeas tran tcq trig v\(clk\) val=0.9\d* rise=1 td=clock_start targ v\(q\) val=0.17999\d* cross=last td=clock_start$} \
            [::isotau::measure::meta_far $dff $flop_levels]]
} -result {1 1}
test meta-latch-3 {a latch has no back-edge sweep} -body {
    list [::isotau::measure::meta_kinds [dict get $latch arcs]] [::isotau::measure::meta_kinds [dict get $dff arcs]]
} -result {{base step reltol} {base step reltol high}}
test meta-latch-4 {a statetable group has no metastability side} -body {
    set other $dff
    dict set other arcs group type statetable
    ::isotau::measure::meta_side $other
} -returnCodes error -match glob -result {*metastability of a statetable group is not built yet}

test meta-replay-2 {sweep and unseen points split after the 13th} -body {
    set found [replay $rise_records]
    set sweep [dict get $found sweep]
    set unseen [dict get $found unseen]
    list [llength $sweep] [dict get [lindex $sweep 0] k] [dict get [lindex $sweep end] k] \
        [llength $unseen] [dict get [lindex $unseen 0] k] [dict get [lindex $unseen end] k]
} -result {13 10.0 16.0 20 10.25 18.0}
test meta-replay-3 {points keep dt and clock to Q} -body {
    set last [lindex [dict get [replay $rise_records] sweep] end]
    list [agrees [dict get $last dt] 1e-16 1e-12] [agrees [dict get $last tcq] 1054.78e-12 1e-5]
} -result {ok ok}
test meta-replay-4 {falling output} -body {
    set found [replay $fall_records fall]
    list [agrees [dict get $found nominal] 300e-12 1e-12] [llength [dict get $found sweep]] \
        [llength [dict get $found unseen]]
} -result {ok 13 20}
test meta-replay-5 {rising records replayed as a falling output fail} -body {
    replay $rise_records fall
} -returnCodes error -result {base: at the far end the output is at 1.000000000000000e-03 V before the edge, not at its old level}

# BRACKET ENDS
# New level above 95% of 1.8 V (1.71 V), old level under 5% (0.09 V).
test meta-ends-1 {far end just short of the new level fails} -body {
    replay [altered $rise_records {end far} final 1.7099]
} -returnCodes error -match glob -result {base: with the data 4.09*e-10 s before the edge the output ends at 1.7099 V, so the bracket holds no capture}
test meta-ends-2 {far end just at the new level passes} -body {
    dict get [replay [altered $rise_records {end far} final 1.7101]] halvings
} -result 60
test meta-ends-3 {near end just past the old level fails} -body {
    replay [altered $rise_records {end near} final 0.0901]
} -returnCodes error -match glob -result {base: with the data 4.09*e-10 s after the edge the output ends at 0.0901 V, so the bracket holds no kept state}
test meta-ends-4 {near end just inside the old level passes} -body {
    dict get [replay [altered $rise_records {end near} final 0.0899]] halvings
} -result 60
test meta-ends-5 {falling far end just short of the new level fails} -body {
    replay [altered $fall_records {end far} final 0.0901] fall
} -returnCodes error -match glob -result {*ends at 0.0901 V, so the bracket holds no capture}
test meta-ends-6 {falling near end that captures fails} -body {
    replay [altered $fall_records {end near} final 1.7099] fall
} -returnCodes error -match glob -result {*ends at 1.7099 V, so the bracket holds no kept state}

# OLD LEVEL BEFORE THE EDGE
test meta-before-1 {far end off its old level fails} -body {
    replay [altered $rise_records {end far} before 0.0901]
} -returnCodes error -result {base: at the far end the output is at 0.0901 V before the edge, not at its old level}
test meta-before-2 {near end off its old level fails} -body {
    replay [altered $rise_records {end near} before 0.0901]
} -returnCodes error -result {base: at the near end the output is at 0.0901 V before the edge, not at its old level}
test meta-before-3 {sweep point off its old level fails} -body {
    replay [altered $rise_records {point 7} before 0.0901]
} -returnCodes error -result {base: at k 13.5 the output is at 0.0901 V before the edge, not at its old level}
test meta-before-4 {just inside the old level passes} -body {
    set records [altered $rise_records {end far} before 0.0899]
    set records [altered $records {point 7} before 0.0899]
    dict get [replay $records] halvings
} -result 60
test meta-before-5 {falling output off its old level fails} -body {
    replay [altered $fall_records {point 20} before 1.7099] fall
} -returnCodes error -result {base: at k 13.75 the output is at 1.7099 V before the edge, not at its old level}

# SWEEP POINTS
test meta-point-1 {sweep point that never makes its edge fails} -body {
    replay [altered $rise_records {point 4} final 1.7099]
} -returnCodes error -result {base: at k 12.0 on the early side the output ends at 1.7099 V and never makes its edge; the sweep is refused}
test meta-point-2 {unseen point that never makes its edge fails} -body {
    replay [altered $rise_records {point 19} final 0.9]
} -returnCodes error -result {base: at k 13.25 on the early side the output ends at 0.9 V and never makes its edge; the sweep is refused}
test meta-point-3 {falling point that never makes its edge fails} -body {
    replay [altered $fall_records {point 12} final 0.0901] fall
} -returnCodes error -result {base: at k 16.0 on the early side the output ends at 0.0901 V and never makes its edge; the sweep is refused}
test meta-point-4 {clock to Q the deck marked as missing fails} -body {
    replay [altered $rise_records {point 3} tcq -1.000000000000000e+00]
} -returnCodes error -result {base: at k 11.5 clock to Q is -1.000000000000000e+00 s}
test meta-point-5 {point run at the wrong k fails} -body {
    replay [altered $rise_records {point 5} k [printed 12.0]]
} -returnCodes error -result {base: point 5 was run at k 1.200000000000000e+01, not 12.5}
test meta-point-6 {unseen points run in the sweep order fail} -body {
    replay [altered $rise_records {point 13} k [printed 10.0]]
} -returnCodes error -result {base: point 13 was run at k 1.000000000000000e+01, not 10.25}

# MISSING AND GARBLED RECORDS
test meta-records-1 {run cut short before the last point fails} -body {
    replay [without $rise_records {point 32}]
} -returnCodes error -result {base: 0 results 'point 32', not one}
test meta-records-2 {run without a balance fails} -body {
    replay [without $rise_records balance]
} -returnCodes error -result {base: 0 results 'balance', not one}
test meta-records-3 {far end printed twice fails} -body {
    replay [linsert $rise_records 1 [lindex $rise_records 0]]
} -returnCodes error -result {base: 2 results 'end far', not one}
test meta-records-4 {garbled final fails} -body {
    replay [altered $rise_records {point 2} final 1.79x]
} -returnCodes error -result {base: final '1.79x' is not a number}
test meta-records-5 {garbled clock to Q at the far end fails} -body {
    replay [altered $rise_records {end far} tcq {}]
} -returnCodes error -result {base: tcq '' is not a number}
test meta-records-6 {missing value fails} -body {
    set records [lmap record $rise_records {
        if {[dict get $record key] eq {point 9}} {
            dict set record values [dict remove [dict get $record values] dt]
        }
        set record
    }]
    replay $records
} -returnCodes error -result {base: result has no value 'dt'}
test meta-records-7 {NaN final fails} -body {
    replay [altered $rise_records {point 2} final nan]
} -returnCodes error -result {base: final 'nan' is not a number}

# BISECTION
# The stop width is 1e-22 s and the limit 60 halvings.
proc balance_records {low high n} {
    altered [altered [altered $::rise_records balance low [printed $low]] balance high [printed $high]] \
        balance n [printed $n]
}
test meta-bisect-1 {bracket just under the stop width after 37 halvings passes} -body {
    set found [replay [balance_records 0 0.9e-22 37]]
    list [dict get $found halvings] [agrees [dict get $found balance] 0.45e-22 1e-12]
} -result {37 ok}
test meta-bisect-2 {bracket just past the stop width after 37 halvings fails} -body {
    replay [balance_records 0 1.1e-22 37]
} -returnCodes error -result {base: bisection stopped after 3.700000000000000e+01 halvings at a bracket of 1.1e-22 s}
test meta-bisect-3 {wide bracket after 59 halvings fails} -body {
    replay [balance_records -1e-12 3e-12 59]
} -returnCodes error -match glob -result {base: bisection stopped after 5.9*e+01 halvings at a bracket of 4*e-12 s}
test meta-bisect-4 {empty bracket fails} -body {
    replay [balance_records 3e-12 3e-12 60]
} -returnCodes error -result {base: balance bracket 3.000000000000000e-12 to 3.000000000000000e-12 s is empty}
test meta-bisect-5 {reversed bracket fails} -body {
    replay [balance_records 3e-12 -1e-12 60]
} -returnCodes error -match glob -result {base: balance bracket 3.0*e-12 to -1.0*e-12 s is empty}

# DECISION TIME
# The slowest point must resolve within half of 4.8 ns.
test meta-decision-1 {slowest point just inside 2.4 ns passes} -body {
    dict get [replay [altered $rise_records {point 12} tcq [printed 2.3999e-9]]] halvings
} -result 60
test meta-decision-2 {slowest point just past 2.4 ns fails} -body {
    replay [altered $rise_records {point 12} tcq [printed 2.4001e-9]]
} -returnCodes error -match glob -result {base: the slowest swept point resolves 2.400100000000000e-09 s after the edge, past half the decision time 4.8e-9 s}
test meta-decision-3 {slower of two late points named, the slower first} -body {
    set records [altered $rise_records {point 3} tcq [printed 2.6e-9]]
    replay [altered $records {point 20} tcq [printed 2.55e-9]]
} -returnCodes error -match glob -result {base: the slowest swept point resolves 2.6*e-09 s after*}
test meta-decision-4 {slower of two late points named, the slower second} -body {
    set records [altered $rise_records {point 3} tcq [printed 2.55e-9]]
    replay [altered $records {point 20} tcq [printed 2.6e-9]]
} -returnCodes error -match glob -result {base: the slowest swept point resolves 2.6*e-09 s after*}

# NGSPICE STAND-IN
# meta_sweep and meta_window hand their deck to ::isotau::ngspice::run. The
# stand-in keeps the deck and answers with RECORDS after checking them
# against -expect. Every suite shares one interpreter, so the real proc is
# put back after each use.
proc stand_in {records script} {
    set ::stand_in_records $records
    set ::stand_in_deck ""
    rename ::isotau::ngspice::run ::isotau::ngspice::run_kept
    proc ::isotau::ngspice::run {folder text args} {
        set ::stand_in_deck $text
        set expect {}
        if {[dict exists $args -expect]} {
            set expect [dict get $args -expect]
        }
        check_expect $folder $::stand_in_records $expect
        return $::stand_in_records
    }
    try {
        uplevel 1 $script
    } finally {
        rename ::isotau::ngspice::run {}
        rename ::isotau::ngspice::run_kept ::isotau::ngspice::run
    }
}

# ONE SWEEP
# Base run: 33 points, both bracket ends and 60 halvings make 95 transients.
test meta-sweep-1 {base sweep through the stand-in} -body {
    set found [stand_in $rise_records {
        ::isotau::measure::meta_sweep $dff $setup rise base 300e-12 1.7e-15 base
    }]
    list [dict get $found transients] [llength [dict get $found sweep]] [llength [dict get $found unseen]] \
        [dict get $found side] [dict get $found high] [in_ps [dict get $found decision]] \
        [dict get $found pin] [dict get $found related_pin] [dict get $found timing_type] [dict get $found slew]
} -result {95 13 20 early {} 4800.00000 D CLK setup_rising 30e-12}
test meta-sweep-2 {step rerun halves the step and runs no unseen points} -body {
    set found [stand_in [run_records 1 $sweep_decades] {
        ::isotau::measure::meta_sweep $dff $setup rise step 300e-12 1.7e-15 step
    }]
    regexp -line {^tran (\S+) \$&stop 0 (\S+)$} $stand_in_deck -> step maximum
    list [dict get $found step] [dict get $found unseen] [dict get $found transients] \
        [agrees $step 1e-12 1e-12] [agrees $maximum 1e-12 1e-12]
} -result {1e-12 {} 75 ok ok}
test meta-sweep-3 {reltol rerun tightens reltol ten times} -body {
    set found [stand_in [run_records 1 $sweep_decades] {
        ::isotau::measure::meta_sweep $dff $setup rise reltol 300e-12 1.7e-15 reltol
    }]
    regexp -line {^\.option klu method=gear reltol=(\S+)$} $stand_in_deck -> reltol
    list [agrees [dict get $found reltol] 1e-5 1e-12] [agrees $reltol 1e-5 1e-12]
} -result {ok ok}
test meta-sweep-4 {back-edge sweep on quarter decades to k 18} -body {
    set found [stand_in [run_records 1 [::isotau::measure::decades 10.0 18.0 0.25]] {
        ::isotau::measure::meta_sweep $dff $setup rise high 300e-12 1.7e-15 high
    }]
    list [dict get $found high] [llength [dict get $found sweep]] [dict get $found unseen] \
        [deck_value $stand_in_deck clock] [deck_value $stand_in_deck decades]
} -result {0.5e-9 33 {} vector(18) vector(33)}
test meta-sweep-5 {unknown variant fails} -body {
    ::isotau::measure::meta_sweep $dff $setup rise half 300e-12 1.7e-15 half
} -returnCodes error -result {metastability variant 'half' is not one of base step reltol high}
test meta-sweep-6 {records of the wrong count fail before the replay} -body {
    stand_in [run_records 1 $sweep_decades] {
        ::isotau::measure::meta_sweep $dff $setup rise base 300e-12 1.7e-15 base
    }
} -returnCodes error -match glob -result {ngspice run in base printed no RESULT point 13, no RESULT point 14*}

# WINDOW DECK
# Predicted window 10 fs: 20 grid steps a window, 0.5 fs apart, from
# -19.5 * 0.5 = -9.75 fs to 59.5 * 0.5 = 29.75 fs. The probe sits 1 ns after
# the cross, at 2309.38268 ps.
proc grid_records {spacing} {
    set records {}
    for {set index 0} {$index < 80} {incr index} {
        lappend records [dict create key [list grid $index] values [dict create \
            dt [printed [expr {($index - 20 + 0.5) * $spacing}]] final [printed 1.799] \
            before [printed 0.001] at_probe [printed 1.799]]]
    }
    return $records
}
set window_sweep [dict create high {} decision [dict get $meta_times decision] step 2e-12 reltol 1e-4 \
    balance 1.2345e-11]
proc window {ctx records} {
    stand_in $records [list ::isotau::measure::meta_window $ctx $::setup rise $::window_sweep 300e-12 \
        1.7e-15 1e-9 1e-14 window]
}
test meta-window-1 {no placeholder left over and a load on every output} -body {
    window $dff_qn [grid_records 0.5e-15]
    list [regexp -all {@[A-Za-z_][A-Za-z0-9_]*@} $stand_in_deck] [regexp -all -line {^cload_} $stand_in_deck] \
        [regexp -line {^cload_q q 0 1.7e-15$} $stand_in_deck] [regexp -line {^cload_q_n q_n 0 1.7e-15$} $stand_in_deck]
} -result {0 2 1 1}
test meta-window-2 {grid, balance and probe in the deck} -body {
    window $dff [grid_records 0.5e-15]
    list [deck_value $stand_in_deck grid] [agrees [deck_value $stand_in_deck grid\[0\]] -9.75e-15 1e-12] \
        [agrees [deck_value $stand_in_deck grid\[79\]] 29.75e-15 1e-12] \
        [expr {[deck_value $stand_in_deck balance] == 1.2345e-11}] \
        [in_ps [deck_value $stand_in_deck probe]] [regexp -line {^while i < 80$} $stand_in_deck]
} -result {vector(80) ok ok 1 2309.38268 1}
test meta-window-3 {rows keep the offsets} -body {
    set found [window $dff [grid_records 0.5e-15]]
    set rows [dict get $found grid]
    list [llength $rows] [agrees [dict get [lindex $rows 0] offset] -9.75e-15 1e-12] \
        [agrees [dict get $found spacing] 0.5e-15 1e-12] [dict get $found transients]
} -result {80 ok ok 80}
test meta-window-4 {grid point run at the wrong offset fails} -body {
    window $dff [grid_records 0.6e-15]
} -returnCodes error -match glob -result {window: grid point 0 was run at -1.17*e-14 s, not -9.75*e-15 s}

# ATTRIBUTES
set meta_fit {
    cell dff corner tt pin D related_pin CLK timing_type setup_rising refused {}
    directions {
        rise {fit {tau 70e-12 Tw 0.35e-9}}
        fall {fit {tau 65e-12 Tw 0.3e-9}}
    }
}
test meta-attributes-1 {refused fit gives no attributes} -body {
    ::isotau::measure::meta_attributes [dict replace $meta_fit refused "rise: too few points"] D CLK setup_rising
} -result {}
test meta-attributes-2 {good fit gives tau and Tw of both directions in seconds} -body {
    ::isotau::measure::meta_attributes $meta_fit D CLK setup_rising
} -result {metastability_tau_rise 70e-12 metastability_window_rise 0.35e-9 metastability_tau_fall 65e-12 metastability_window_fall 0.3e-9}
test meta-attributes-3 {fit of another pin fails} -body {
    ::isotau::measure::meta_attributes [dict replace $meta_fit pin DE] D CLK setup_rising
} -returnCodes error -result {metastability fit is not of CLK to D setup_rising}
test meta-attributes-4 {fit of another timing type fails} -body {
    ::isotau::measure::meta_attributes $meta_fit D CLK hold_rising
} -returnCodes error -result {metastability fit is not of CLK to D hold_rising}
test meta-attributes-5 {refused fit of another pin still fails} -body {
    ::isotau::measure::meta_attributes [dict replace $meta_fit pin DE refused "rise: too few points"] D CLK setup_rising
} -returnCodes error -result {metastability fit is not of CLK to D setup_rising}

# DATA PIN
test meta-pin-1 {one data pin} -body {
    ::isotau::measure::meta_pin $dff_arcs
} -result D
test meta-pin-2 {data enable is no data pin} -body {
    ::isotau::measure::meta_pin $edff_arcs
} -result D
test meta-pin-3 {no data pin fails} -body {
    set arcs $dff_arcs
    dict set arcs pins D role clock
    ::isotau::measure::meta_pin $arcs
} -returnCodes error -result {dff: 0 data pins (), so the metastability pin is not known}
test meta-pin-4 {two data pins fail} -body {
    set arcs $dff_arcs
    dict set arcs pins D2 {direction input role data pg {VPWR VGND}}
    ::isotau::measure::meta_pin $arcs
} -returnCodes error -result {dff: 2 data pins (D, D2), so the metastability pin is not known}

# SWEEP FILES
# A sweep's result.tcl cut in the middle, or with a word in place of a
# number, must stop the reader or the fit.
set sweep_file [file join [temporaryDirectory] meta_sweep_result.tcl]
set sweep_text "# generated by isotau characterise\nset result {nominal 2.9e-10 sweep {{k 12.5 dt 3.1622776601683794e-13 tcq 4.9e-10} {k 13.0 dt 1e-13 tcq 5.7e-10}}}\n"
test meta-file-1 {a whole sweep file reads back} -body {
    set channel [open $sweep_file w]
    puts -nonewline $channel $sweep_text
    close $channel
    dict get [::isotau::measure::read_result $sweep_file] nominal
} -result 2.9e-10
test meta-file-2 {a sweep file cut in the middle fails} -body {
    set channel [open $sweep_file w]
    puts -nonewline $channel [string range $sweep_text 0 100]
    close $channel
    ::isotau::measure::read_result $sweep_file
} -returnCodes error -match glob -result {*does not hold a result}
test meta-file-3 {a garbled clock to Q in a sweep file stops the fit} -body {
    package require isotau::fit
    set channel [open $sweep_file w]
    puts -nonewline $channel [string map {{tcq 5.7e-10} {tcq 5.7e-1O}} $sweep_text]
    close $channel
    set result [::isotau::measure::read_result $sweep_file]
    ::isotau::fit::master [dict get $result sweep] [dict get $result nominal]
} -returnCodes error -match glob -result {*tcq '5.7e-1O' is not a number*}
test meta-file-4 {a missing sweep file fails} -body {
    file delete $sweep_file
    ::isotau::measure::read_result $sweep_file
} -returnCodes error -match glob -result {no result file *}

cleanupTests
