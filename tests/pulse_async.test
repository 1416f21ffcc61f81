package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require isotau::measure

# CELLS
# A flip-flop with an active-low clear, one with an active-high preset, and
# the pulse-width arc of the asynchronous pin as discovery writes it.
proc pulse_arc {pin edge old sides} {
    set cases [lmap side $sides {
        dict create side $side edges [dict create $edge [dict create related $edge before $side state $old]]
    }]
    dict create pin $pin related_pin $pin timing_type min_pulse_width \
        edges [dict get [lindex $cases 0] edges] sides $sides cases $cases
}
set clear_arc [pulse_arc RESET_B fall 1 {{CLK 0 D 0} {CLK 0 D 1} {CLK 1 D 0} {CLK 1 D 1}}]
set preset_arc [pulse_arc SET rise 0 {{CLK 0 D 0} {CLK 1 D 1}}]
set clear_arcs [dict create cell dffr kind flip_flop \
    rails {VGND primary_ground VNB pwell VPB nwell VPWR primary_power} \
    pins {CLK {direction input role clock pg {VPWR VGND}} D {direction input role data pg {VPWR VGND}}
          RESET_B {direction input role reset pg {VPWR VGND}} Q {direction output function IQ pg {VPWR VGND}}} \
    group {type ff names {IQ IQ_N} clocked_on CLK next_state D clear !RESET_B} \
    store {0 {D 0 RESET_B 1} 1 {D 1 RESET_B 1}} \
    clock {pin CLK active rise} \
    arcs [list $clear_arc]]
set preset_arcs [dict create cell dffs kind flip_flop \
    rails {VGND primary_ground VNB pwell VPB nwell VPWR primary_power} \
    pins {CLK {direction input role clock pg {VPWR VGND}} D {direction input role data pg {VPWR VGND}}
          SET {direction input role set pg {VPWR VGND}} Q {direction output function IQ_N pg {VPWR VGND}}} \
    group {type ff names {IQ IQ_N} clocked_on CLK next_state D preset SET} \
    store {0 {D 0 SET 0} 1 {D 1 SET 0}} \
    clock {pin CLK active rise} \
    arcs [list $preset_arc]]

proc context {arcs ports} {
    dict create cell [dict get $arcs cell] corner tt vdd 1.8 netlist /none.spice \
        ports $ports models "* models" arcs $arcs \
        time 1e-9 capacitance 1e-12 power 1e-9 span 0.6 reltol 1e-4 step 2e-12 \
        v_in_rise 0.9 v_in_fall 0.9 v_out_rise 0.9 v_out_fall 0.9 \
        init_ramp [expr {0.01e-9 / 0.6}]
}
set dffr [context $clear_arcs {CLK D RESET_B VGND VNB VPB VPWR Q}]
set dffs [context $preset_arcs {CLK D SET VGND VNB VPB VPWR Q}]

# ASSERTED LEVEL
test async-level-1 {an active-low clear pulses low into the fall_constraint table} -body {
    ::isotau::measure::async_pulse_level $clear_arcs $clear_arc
} -result {low fall_constraint}
test async-level-2 {an active-high preset pulses high into the rise_constraint table} -body {
    ::isotau::measure::async_pulse_level $preset_arcs $preset_arc
} -result {high rise_constraint}
test async-level-3 {a pin that asserts nothing has no asynchronous pulse} -body {
    ::isotau::measure::async_pulse_level $clear_arcs [pulse_arc D fall 1 {{CLK 0 RESET_B 1}}]
} -returnCodes error -result {arc D->D min_pulse_width: D asserts neither the clear nor the preset of the group with side {CLK 0 RESET_B 1}}
test async-level-4 {a pulse at the idle level is refused before any run} -body {
    ::isotau::measure::async_pulse_table $dffr $clear_arc high {0.01 0.5 1.5} /nonexistent
} -returnCodes error -result {arc RESET_B->RESET_B min_pulse_width: RESET_B asserts at its low level, so it has no high pulse width}

# TRIAL LEVELS
test async-levels-1 {the clear overturns the stored 1, the preset the stored 0 on an inverted output} -body {
    set clear [::isotau::measure::async_pulse_levels $dffr [dict merge $clear_arc {side {CLK 1 D 0}}]]
    set preset [::isotau::measure::async_pulse_levels $dffs [dict merge $preset_arc {side {CLK 1 D 1}}]]
    list [dict get $clear old] [dict get $clear new] [dict get $clear idle] [dict get $clear before] \
        [dict get $preset old] [dict get $preset new] [dict get $preset idle] [lindex [::isotau::measure::stored_output $dffs] 1]
} -result {1 0 1 {CLK 1 D 0} 0 1 0 1}
test async-levels-2 {a store assignment without the data level fails} -body {
    set ctx $dffr
    dict set ctx arcs store 1 {RESET_B 1}
    ::isotau::measure::async_pulse_levels $ctx [dict merge $clear_arc {side {CLK 0 D 0}}]
} -returnCodes error -result {arc RESET_B->RESET_B min_pulse_width: the store assignment of state 1 sets no level for D}
test async-levels-3 {a store assignment without the pin's level fails} -body {
    set ctx $dffr
    dict set ctx arcs store 1 {D 1}
    ::isotau::measure::async_pulse_levels $ctx [dict merge $clear_arc {side {CLK 0 D 0}}]
} -returnCodes error -result {arc RESET_B->RESET_B min_pulse_width: the store assignment of state 1 sets no level for RESET_B}
test async-levels-4 {a pulse that starts from the forced state overturns nothing} -body {
    ::isotau::measure::async_pulse_levels $dffr [dict merge [pulse_arc RESET_B fall 0 {{CLK 0 D 0}}] {side {CLK 0 D 0}}]
} -returnCodes error -result {arc RESET_B->RESET_B min_pulse_width: RESET_B at low leaves the old state 0 under side state {CLK 0 D 0}}
test async-levels-5 {a side state that the arc has no case for fails} -body {
    ::isotau::measure::async_pulse_levels $dffr [dict merge $clear_arc {side {CLK 0 D 7}}]
} -returnCodes error -result {arc RESET_B->RESET_B min_pulse_width: no fall edge under side state {CLK 0 D 7}}

# DECK
# Times of one side state's deck, read back from its vectors.
proc deck_vector {text name} {
    set values {}
    foreach {- value} [regexp -all -inline -line "^let $name\\\[\\d+\\\] = (\\S+)\$" $text] {
        lappend values $value
    }
    return $values
}
proc async_deck {ctx arc side} {
    dict set arc side $side
    set shape {active fall leads 1 lead_edge fall trail_edge rise}
    set slews {1e-11 5e-10 1.5e-9}
    set times [::isotau::measure::async_pulse_timeline $ctx $shape $slews]
    set plans [::isotau::measure::pulse_plans [dict get $times fars] [dict get $times nears] 1]
    ::isotau::measure::async_pulse_deck $ctx $arc $slews $plans $times
}
test async-deck-1 {the clock writes, goes idle, moves to its side level, D follows, then RESET_B pulses} -body {
    set text [async_deck $dffr $clear_arc {CLK 1 D 0}]
    lassign [deck_vector $text input0] - - - - write - return - - - move - - clock_end
    lassign [deck_vector $text input1] - data_start data_move - - data_end
    set lead [expr {[lindex [deck_vector $text leads] 0] - 0.5 * 1e-11 / 0.6}]
    list [expr {$write < $return && $return < $move && $move < $data_move && $data_move < $lead}] \
        $clock_end $data_start $data_end \
        [regexp -line {^  alter @vin_clk\[pwl\] = input0$} $text] [regexp -line {^  alter @vin_d\[pwl\] = input1$} $text] \
        [regexp -line {^    let pulse\[5\] = 0$} $text] [regexp -line {^    alter @vin_reset_b\[pwl\] = pulse$} $text] \
        [regexp -line {^      meas tran delay trig v\(reset_b\) val=0.9\d* fall=1 td=lead_start targ v\(q\)} $text] \
        [deck_vector $text final_signs] [regexp {@[A-Z_]+@} $text]
} -result {1 1.8 1.8 0 1 1 1 1 1 {-1 -1 -1} 0}
test async-deck-2 {with the clock's side level idle the clock stays low after the write} -body {
    set text [async_deck $dffr $clear_arc {CLK 0 D 1}]
    list [lindex [deck_vector $text input0] end] [lindex [deck_vector $text input1] end]
} -result {0 1.8}
test async-deck-3 {the clock's own pulse deck keeps its clock pulse and trigger} -body {
    set ctx [context [dict create cell dff kind flip_flop \
        rails {VGND primary_ground VNB pwell VPB nwell VPWR primary_power} \
        pins {CLK {direction input role clock pg {VPWR VGND}} D {direction input role data pg {VPWR VGND}}
              Q {direction output function IQ pg {VPWR VGND}}} \
        group {type ff names {IQ IQ_N} clocked_on CLK next_state D} \
        store {0 {D 0} 1 {D 1}} clock {pin CLK active rise} arcs {}] {CLK D VGND VNB VPB VPWR Q}]
    set arc {pin CLK related_pin CLK timing_type min_pulse_width sides {{}}}
    set shape [::isotau::measure::pulse_shape $ctx high]
    set slews {1e-11 1e-11}
    set times [::isotau::measure::pulse_timeline $ctx $shape $slews]
    set plans [::isotau::measure::pulse_plans [dict get $times fars] [dict get $times nears]]
    set text [::isotau::measure::pulse_deck $ctx $arc $shape $slews {1 0} $plans $times]
    list [regexp -line {^    \* CLOCK PULSE$} $text] [regexp -line {^    alter @vin_clk\[pwl\] = clock$} $text] \
        [regexp -line {^      meas tran delay trig v\(clk\) val=0.9\d* rise=1 td=lead_start} $text] [regexp {pulse\[} $text]
} -result {1 1 1 0}
test async-deck-4 {a screened slew off the axis fails before any run} -body {
    ::isotau::measure::async_pulse_table $dffr [dict merge $clear_arc {side {CLK 0 D 0}}] low {0.01 0.5 1.5} /nonexistent {0 3}
} -returnCodes error -result {slew index '3' is not on the axis 0.01 0.5 1.5}

# JUDGEMENT
# The reference clears Q in 100 ps; a narrower pulse passes up to 10% more.
proc async_trials {final delay} {
    set reference {width 3.8e-9 final 0.001 delay 1e-10 settle 1.3e-10 before 1.79 pass 1}
    set pass [::isotau::measure::passes $::dffr 0 $final $delay 1e-10]
    list $reference [dict create width 3e-10 final $final delay $delay settle 1.5e-10 before 1.79 pass $pass]
}
test async-judge-1 {just inside 10% push-out passes, just past it fails} -body {
    list [::isotau::measure::verdicts $dffr [async_trials 0.001 1.0999e-10] 0 point] \
        [::isotau::measure::verdicts $dffr [async_trials 0.001 1.1001e-10] 0 point]
} -result {{1 1} {1 0}}
test async-judge-2 {an output that climbs back from the clear fails} -body {
    ::isotau::measure::verdicts $dffr [async_trials 1.2 -1] 0 point
} -result {1 0}
test async-judge-3 {a deck verdict that the replay does not share fails} -body {
    set trials [async_trials 0.001 1.1001e-10]
    lset trials 1 [dict replace [lindex $trials 1] pass 1]
    ::isotau::measure::verdicts $dffr $trials 0 point
} -returnCodes error -result {point trial 1: the deck judged 1 and the replay judges 0}
test async-judge-4 {Q not at 1 before the pulse fails} -body {
    set trials [async_trials 0.001 1e-10]
    lset trials 1 [dict replace [lindex $trials 1] before 0.5]
    ::isotau::measure::verdicts $dffr $trials 0 point
} -returnCodes error -result {point trial 1: the output is at 0.5 V before the edge, not at its old level}

# SIDE STATES
# Each state has its widths at three slews; a screened run reads the slews
# asked for, and every run is counted.
namespace eval async_sides {
    variable widths {}
    variable calls {}

    proc runner {ctx arc level index_1 folder {only ""}} {
        variable widths
        variable calls
        set side [dict get $arc side]
        set all [dict get $widths $side]
        if {$only eq ""} {
            lappend calls [list full $side]
            return [dict create index_1 $index_1 values $all reference {0.1 0.1 0.1} transients 18]
        }
        lappend calls [list [file tail $folder] $only]
        dict create index_1 $index_1 values [lmap k $only {lindex $all $k}] transients 14
    }

    proc run {given} {
        variable widths $given
        variable calls {}
        set saved $::isotau::measure::pulse_runner
        set ::isotau::measure::pulse_runner ::async_sides::runner
        try {
            ::isotau::measure::async_pulse_sides $::dffr \
                [pulse_arc RESET_B fall 1 [dict keys $given]] low {0.01 0.5 1.5} /runs/pulse_RESET_B_low
        } finally {
            set ::isotau::measure::pulse_runner $saved
        }
    }

    variable wide {0.32 0.8333 2.5}
    variable narrow {0.28 0.8333 2.5}
    variable middle {0.28 0.9 2.5}
    variable crossed {0.30 0.8333 2.6}
}

test async-sides-1 {the wider of two unequal states is written, in both orders} -body {
    set one [async_sides::run [dict create {CLK 1 D 0} $async_sides::wide {CLK 0 D 0} $async_sides::narrow]]
    set two [async_sides::run [dict create {CLK 0 D 0} $async_sides::narrow {CLK 1 D 0} $async_sides::wide]]
    list [dict get $one sides chosen] [dict get $one values] [dict get $two sides chosen] [dict get $two values] \
        [dict get $two sides full] [format %.4f [dict get $two sides leads {CLK 0 D 0}]]
} -result {{CLK 1 D 0} {0.32 0.8333 2.5} {CLK 1 D 0} {0.32 0.8333 2.5} {{CLK 1 D 0}} 0.0000}
test async-sides-2 {every state is screened at both ends in folders of its own, the other confirmed at the middle} -body {
    set table [async_sides::run [dict create {CLK 1 D 0} $async_sides::wide {CLK 0 D 0} $async_sides::narrow]]
    list $async_sides::calls [dict get $table sides screen] [dict get $table sides confirm] [dict get $table transients]
} -result {{{side_CLK1_D0_low 0} {side_CLK1_D0_high 2} {side_CLK0_D0_low 0} {side_CLK0_D0_high 2} {full {CLK 1 D 0}} {side_CLK0_D0_third 1}} {{CLK 1 D 0} {0.32 2.5} {CLK 0 D 0} {0.28 2.5}} {{CLK 0 D 0} 0.8333} 88}
test async-sides-3 {a state that beats the written one at the middle slew runs in full, the wider width at each slew} -body {
    set table [async_sides::run [dict create {CLK 1 D 0} $async_sides::wide {CLK 0 D 0} $async_sides::middle]]
    list [dict get $table sides full] [dict get $table values] [lindex $async_sides::calls end]
} -result {{{CLK 1 D 0} {CLK 0 D 0}} {0.32 0.9 2.5} {full {CLK 0 D 0}}}
test async-sides-4 {ends that disagree run both states in full} -body {
    set table [async_sides::run [dict create {CLK 1 D 0} $async_sides::wide {CLK 0 D 0} $async_sides::crossed]]
    list [dict get $table sides chosen] [dict get $table sides full] [dict get $table values] [dict get $table sides confirm]
} -result {{CLK 0 D 0} {{CLK 0 D 0} {CLK 1 D 0}} {0.32 0.8333 2.6} {}}
test async-sides-5 {a screened width that is no number fails naming the state} -body {
    async_sides::run [dict create {CLK 1 D 0} $async_sides::wide {CLK 0 D 0} {x 0.8333 2.5}]
} -returnCodes error -result {side state {CLK 0 D 0} at the low corner gave 'x', not a number}
test async-sides-6 {an arc with one side state runs that state alone} -body {
    set async_sides::widths [dict create {CLK 0 D 0} $async_sides::narrow]
    set async_sides::calls {}
    set saved $::isotau::measure::pulse_runner
    set ::isotau::measure::pulse_runner ::async_sides::runner
    try {
        set arc [pulse_arc RESET_B fall 1 {{CLK 0 D 0}}]
        dict set arc side {CLK 0 D 0}
        set table [::isotau::measure::async_pulse_sides $dffr $arc low {0.01 0.5 1.5} /runs/pulse_RESET_B_low]
    } finally {
        set ::isotau::measure::pulse_runner $saved
    }
    list [dict get $table values] [dict exists $table sides] $async_sides::calls
} -result {{0.28 0.8333 2.5} 0 {{full {CLK 0 D 0}}}}

cleanupTests
