package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require isotau::measure

# CELLS
# A plain D flip-flop and one with a data enable, as the arc file gives them.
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
set latch_arcs {
    cell latch kind latch
    rails {VGND primary_ground VNB pwell VPB nwell VPWR primary_power}
    pins {D {direction input role data pg {VPWR VGND}} GATE_N {direction input role clock pg {VPWR VGND}}
          Q {direction output function IQ pg {VPWR VGND}}}
    group {type latch names {IQ IQ_N} enable !GATE_N data_in D}
    store {0 {D 0} 1 {D 1}}
    clock {pin GATE_N active rise opens fall}
    arcs {}
}
set dff [context $dff_arcs]
set edff [context $edff_arcs]
set latch [context $latch_arcs]
dict set latch ports {D GATE_N VGND VNB VPB VPWR Q}
set clear_arcs {
    cell dffr kind flip_flop
    rails {VGND primary_ground VNB pwell VPB nwell VPWR primary_power}
    pins {CLK {direction input role clock pg {VPWR VGND}} D {direction input role data pg {VPWR VGND}}
          RESET_B {direction input role reset pg {VPWR VGND}} Q {direction output function IQ pg {VPWR VGND}}}
    group {type ff names {IQ IQ_N} clocked_on CLK next_state D clear !RESET_B}
    store {0 {D 0 RESET_B 1} 1 {D 1 RESET_B 1}}
    clock {pin CLK active rise}
    arcs {}
}
set preset_arcs {
    cell dffs kind flip_flop
    rails {VGND primary_ground VNB pwell VPB nwell VPWR primary_power}
    pins {CLK {direction input role clock pg {VPWR VGND}} D {direction input role data pg {VPWR VGND}}
          SET_B {direction input role set pg {VPWR VGND}} Q {direction output function IQ pg {VPWR VGND}}}
    group {type ff names {IQ IQ_N} clocked_on CLK next_state D preset !SET_B}
    store {0 {D 0 SET_B 1} 1 {D 1 SET_B 1}}
    clock {pin CLK active rise}
    arcs {}
}
set dffr [context $clear_arcs]
dict set dffr ports {CLK D RESET_B VGND VNB VPB VPWR Q}
set dffs [context $preset_arcs]
dict set dffs ports {CLK D SET_B VGND VNB VPB VPWR Q}
set recovery {pin RESET_B related_pin CLK timing_type recovery_rising sides {{D 1}}}
set removal {pin RESET_B related_pin CLK timing_type removal_rising sides {{D 1}}}
set set_recovery {pin SET_B related_pin CLK timing_type recovery_rising sides {{D 0}}}
set set_removal {pin SET_B related_pin CLK timing_type removal_rising sides {{D 0}}}
set latch_setup {pin D related_pin GATE_N timing_type setup_rising sides {{}}}
set latch_hold {pin D related_pin GATE_N timing_type hold_rising sides {{}}}
set setup {pin D related_pin CLK timing_type setup_rising sides {{}}}
set hold {pin D related_pin CLK timing_type hold_rising sides {{}}}

proc pick {dict keys} {
    set found {}
    foreach key $keys {
        lappend found [dict get $dict $key]
    }
    return $found
}

# NEXT STATE FUNCTION
test logic-1 {plain pin} -body {
    list [::isotau::measure::logic D {D 0}] [::isotau::measure::logic D {D 1}]
} -result {0 1}
test logic-2 {enable mux in every state} -body {
    set found {}
    foreach d {0 1} {
        foreach de {0 1} {
            foreach iq {0 1} {
                lappend found [::isotau::measure::logic "(D&DE) | (IQ&!DE)" [list D $d DE $de IQ $iq]]
            }
        }
    }
    return $found
} -result {0 1 0 0 0 1 1 1}
test logic-3 {postfix not, plus and star} -body {
    ::isotau::measure::logic "A' * B + C" {A 0 B 1 C 0}
} -result 1
test logic-4 {xor binds tighter than and} -body {
    ::isotau::measure::logic "A & B ^ C" {A 1 B 1 C 1}
} -result 0
test logic-5 {dangling operator fails} -body {
    ::isotau::measure::logic "D &" {D 1}
} -returnCodes error -match glob -result {*unexpected ''*}
test logic-6 {unknown name fails} -body {
    ::isotau::measure::logic "D & SCE" {D 1}
} -returnCodes error -match glob -result {*names SCE, which has no level*}
test logic-7 {unclosed parenthesis fails} -body {
    ::isotau::measure::logic "(D & IQ" {D 1 IQ 1}
} -returnCodes error -match glob -result {*unclosed parenthesis*}
test logic-8 {stray character fails} -body {
    ::isotau::measure::logic "D # IQ" {D 1 IQ 1}
} -returnCodes error -match glob -result {*unexpected '#'*}

# LEVELS AROUND THE DATA EDGE
test levels-1 {setup rise stores 1 over a stored 0} -body {
    pick [::isotau::measure::constraint_levels $dff $setup rise] {kind edge old new init phase first second expected}
} -result {setup rise 0 1 {D 0} {D 0} 0 1 1}
test levels-2 {hold rise keeps the 0 captured before the data rises} -body {
    pick [::isotau::measure::constraint_levels $dff $hold rise] {kind old new init phase first second expected}
} -result {hold 1 0 {D 1} {D 0} 0 1 0}
test levels-3 {hold fall keeps the captured 1} -body {
    pick [::isotau::measure::constraint_levels $dff $hold fall] {old new phase first second expected}
} -result {0 1 {D 1} 1 0 1}
test levels-4 {inverted output expects the opposite level} -body {
    set arc {pin D related_pin CLK timing_type setup_rising sides {{DE 1}}}
    pick [::isotau::measure::constraint_levels $edff $arc rise] {old new phase output expected}
} -result {0 1 {D 0 DE 1} Q 0}
test levels-5 {enable arc: state from the store, hold while disabled} -body {
    set arc {pin DE related_pin CLK timing_type setup_rising sides {{D 1}}}
    pick [::isotau::measure::constraint_levels $edff $arc rise] {old new init phase}
} -result {0 1 {D 0 DE 1} {D 1 DE 0}}
test levels-5.1 {enable going inactive before the clock keeps the old state} -body {
    set arc {pin DE related_pin CLK timing_type setup_rising sides {{D 0}}}
    set levels [::isotau::measure::constraint_levels $edff $arc fall]
    list {*}[pick $levels {old new keep phase expected}] [::isotau::measure::latch_rule $levels]
} -result {1 1 1 {D 0 DE 1} 0 hold}
test levels-5.2 {enable coming back in hold keeps the old state} -body {
    set arc {pin DE related_pin CLK timing_type hold_rising sides {{D 1}}}
    set levels [::isotau::measure::constraint_levels $edff $arc rise]
    list {*}[pick $levels {old new keep phase}] [::isotau::measure::latch_rule $levels]
} -result {0 0 1 {D 1 DE 0} hold}
test levels-5.3 {an enable that loads D keeps the flip-flop rule} -body {
    set arc {pin DE related_pin CLK timing_type setup_rising sides {{D 1}}}
    set levels [::isotau::measure::constraint_levels $edff $arc rise]
    list [dict exists $levels keep] [::isotau::measure::latch_rule $levels]
} -result {0 {}}
test levels-6 {side state that makes the edge harmless fails} -body {
    set arc {pin D related_pin CLK timing_type setup_rising sides {{DE 0}}}
    ::isotau::measure::constraint_levels $edff $arc rise
} -returnCodes error -match glob -result {*0 stored states suit the data edge*}
test levels-7 {several side states without a chosen one fail} -body {
    set arc {pin DE related_pin CLK timing_type setup_rising sides {{D 0} {D 1}}}
    ::isotau::measure::constraint_levels $edff $arc rise
} -returnCodes error -match glob -result {*has 2 side states*}
test levels-8 {store without a level for an input fails} -body {
    set broken $dff
    dict set broken arcs store 0 {}
    ::isotau::measure::constraint_levels $broken $setup rise
} -returnCodes error -match glob -result {*store assignment of state 0 sets no level for D*}
test levels-9 {a statetable group is refused} -body {
    set other $dff
    dict set other arcs group type statetable
    ::isotau::measure::constraint_levels $other $setup rise
} -returnCodes error -match glob -result {*statetable group are not handled*}
test levels-11 {latch setup rise: the open latch shows 0, the closing edge captures 1} -body {
    pick [::isotau::measure::constraint_levels $latch $latch_setup rise] {kind edge old new init phase first second expected latch}
} -result {setup rise 0 1 {D 0} {D 0} 0 1 1 setup}
test levels-12 {latch hold fall: the captured 1 is already on the output} -body {
    pick [::isotau::measure::constraint_levels $latch $latch_hold fall] {kind old new init phase first second expected latch}
} -result {hold 1 1 {D 1} {D 1} 1 0 1 hold}
test levels-13 {latch with an inverted output expects the opposite level} -body {
    set inverted $latch
    dict set inverted arcs pins Q function IQ_N
    pick [::isotau::measure::constraint_levels $inverted $latch_hold rise] {old new expected}
} -result {0 0 1}
test levels-14 {latch data that does not reach the state fails} -body {
    set constant $latch
    dict set constant arcs group data_in 1
    ::isotau::measure::constraint_levels $constant $latch_setup rise
} -returnCodes error -match glob -result {*D does not change the stored state*}
test levels-15 {latch function naming an unknown pin fails} -body {
    set broken $latch
    dict set broken arcs group data_in "D & SLEEP_B"
    ::isotau::measure::constraint_levels $broken $latch_setup rise
} -returnCodes error -match glob -result {*names SLEEP_B, which has no level*}

# STATE AFTER THE EDGE
# Groups over next_state D with a clear, a preset or both, D at 1 unless given.
proc after_edge {extra levels} {
    ::isotau::measure::state_after [dict merge {type ff names {IQ IQ_N} clocked_on CLK next_state D} $extra] \
        [dict merge {D 1 IQ 0 IQ_N 1} $levels]
}
test after-1 {an asserted clear wins over next_state, a released one leaves it} -body {
    list [after_edge {clear !RESET_B} {RESET_B 0}] [after_edge {clear !RESET_B} {RESET_B 1}]
} -result {0 1}
test after-2 {an asserted preset wins over next_state} -body {
    list [after_edge {preset !SET_B} {SET_B 0 D 0}] [after_edge {preset !SET_B} {SET_B 1 D 0}]
} -result {1 0}
test after-3 {both asserted follow clear_preset_var1, L and H} -body {
    list [after_edge {clear !RESET_B preset !SET_B clear_preset_var1 L} {RESET_B 0 SET_B 0}] \
        [after_edge {clear !RESET_B preset !SET_B clear_preset_var1 H} {RESET_B 0 SET_B 0 D 0}]
} -result {0 1}
test after-4 {both asserted without clear_preset_var1 fails} -body {
    after_edge {clear !RESET_B preset !SET_B} {RESET_B 0 SET_B 0}
} -returnCodes error -match glob -result {*both asserted and the group has no clear_preset_var1}
test after-5 {both asserted with an unknown clear_preset_var1 fails} -body {
    after_edge {clear !RESET_B preset !SET_B clear_preset_var1 X} {RESET_B 0 SET_B 0}
} -returnCodes error -match glob -result {*clear_preset_var1 'X' is not L or H}
test after-6 {one asserted with the other released ignores clear_preset_var1} -body {
    list [after_edge {clear !RESET_B preset !SET_B} {RESET_B 0 SET_B 1}] \
        [after_edge {clear !RESET_B preset !SET_B} {RESET_B 1 SET_B 0 D 0}]
} -result {0 1}

# LEVELS AROUND A RELEASE
# The pin is asserted at the phase change and released at the data edge.
test release-1 {recovery of a clear: the released flop takes D 1 over the cleared 0} -body {
    pick [::isotau::measure::constraint_levels $dffr $recovery rise] {kind edge old new init phase first second expected}
} -result {recovery rise 0 1 {D 0 RESET_B 1} {D 1 RESET_B 0} 0 1 1}
test release-2 {removal of a clear: the output must keep the cleared 0} -body {
    pick [::isotau::measure::constraint_levels $dffr $removal rise] {kind edge old new init phase first second expected}
} -result {removal rise 0 0 {D 0 RESET_B 1} {D 1 RESET_B 0} 0 1 0}
test release-3 {recovery of a preset: the released flop takes D 0 over the preset 1} -body {
    pick [::isotau::measure::constraint_levels $dffs $set_recovery rise] {old new init phase first second expected}
} -result {1 0 {D 1 SET_B 1} {D 0 SET_B 0} 0 1 0}
test release-4 {removal of a preset on an inverted output keeps 0} -body {
    set inverted $dffs
    dict set inverted arcs pins Q function IQ_N
    pick [::isotau::measure::constraint_levels $inverted $set_removal rise] {old new expected}
} -result {1 1 0}
test release-5 {a falling release of an active-low clear is refused, both kinds} -body {
    set found {}
    foreach arc [list $recovery $removal] {
        catch {::isotau::measure::constraint_levels $dffr $arc fall} message
        lappend found $message
    }
    return $found
} -result {{arc CLK->RESET_B recovery_rising: RESET_B is released on a rise, so recovery has no fall table}\
 {arc CLK->RESET_B removal_rising: RESET_B is released on a rise, so removal has no fall table}}
test release-6 {an active-high clear is released on a fall} -body {
    set high $dffr
    dict set high arcs group clear RESET_B
    dict set high arcs store {0 {D 0 RESET_B 0} 1 {D 1 RESET_B 0}}
    list [::isotau::measure::constraint_directions [dict get $high arcs] $recovery] \
        [pick [::isotau::measure::constraint_levels $high $recovery fall] {old new phase first second}]
} -result {fall {0 1 {D 1 RESET_B 1} 1 0}}
test release-7 {setup and hold have both tables, recovery and removal the release alone} -body {
    set arcs [dict get $dffr arcs]
    list [::isotau::measure::constraint_directions $arcs {pin D related_pin CLK timing_type setup_rising sides {{RESET_B 1}}}] \
        [::isotau::measure::constraint_directions $arcs $recovery] \
        [::isotau::measure::constraint_directions $arcs $removal]
} -result {{rise fall} rise rise}
test release-8 {data equal to the cleared value gives nothing to time} -body {
    ::isotau::measure::constraint_levels $dffr {pin RESET_B related_pin CLK timing_type recovery_rising sides {{D 0}}} rise
} -returnCodes error -match glob -result {*0 stored states suit the release, not one}
test release-9 {a pin that forces nothing has no release} -body {
    ::isotau::measure::constraint_levels $dffr {pin D related_pin CLK timing_type recovery_rising sides {{RESET_B 1}}} rise
} -returnCodes error -match glob -result {*D asserts neither the clear nor the preset of the group with side {RESET_B 1}}
test release-10 {a clear naming an unknown pin fails recovery, removal and setup} -body {
    set garbled $dffr
    dict set garbled arcs group clear !RST_B
    set found {}
    foreach arc [list $recovery $removal {pin D related_pin CLK timing_type setup_rising sides {{RESET_B 1}}}] {
        lappend found [catch {::isotau::measure::constraint_levels $garbled $arc rise} message] \
            [string match {*names RST_B, which has no level*} $message]
    }
    return $found
} -result {1 1 1 1 1 1}
test release-11 {setup of D on the clear flop runs with the clear released} -body {
    pick [::isotau::measure::constraint_levels $dffr {pin D related_pin CLK timing_type setup_rising sides {{RESET_B 1}}} rise] \
        {old new init phase expected}
} -result {0 1 {D 0 RESET_B 1} {D 0 RESET_B 1} 1}
test release-12 {recovery of a latch group is refused} -body {
    set closed $latch
    dict set closed arcs group clear !RESET_B
    ::isotau::measure::constraint_levels $closed {pin RESET_B related_pin GATE_N timing_type recovery_rising sides {{D 1}}} rise
} -returnCodes error -match glob -result {*recovery of a latch group is not built}

# LATCH JUDGEMENT
# A latch output that keeps its level may leave it by 10% of 1.8 V (0.18 V).
# Setup also holds the data to output delay within 10% of the reference.
test latch-judge-1 {hold: departure just inside 0.18 V passes, just past fails} -body {
    list [::isotau::measure::latch_passes $latch hold 1 1.79 0.1799 -1 -1] \
        [::isotau::measure::latch_passes $latch hold 1 1.79 0.1801 -1 -1]
} -result {1 0}
test latch-judge-2 {hold: a falling output must end under 5%} -body {
    list [::isotau::measure::latch_passes $latch hold 0 0.0899 0.01 -1 -1] \
        [::isotau::measure::latch_passes $latch hold 0 0.0901 0.01 -1 -1]
} -result {1 0}
test latch-judge-3 {setup: push-out just inside and just past 10%} -body {
    list [::isotau::measure::latch_passes $latch setup 1 1.79 0.01 [expr {1.0999 * 3e-10}] 3e-10] \
        [::isotau::measure::latch_passes $latch setup 1 1.79 0.01 [expr {1.1001 * 3e-10}] 3e-10]
} -result {1 0}
test latch-judge-4 {setup: a glitch after arrival fails within the push-out limit} -body {
    ::isotau::measure::latch_passes $latch setup 1 1.79 0.1801 3e-10 3e-10
} -result 0
test latch-judge-5 {hold: an output that starts off its kept level fails the replay} -body {
    set trials [list [dict create offset 1e-9 final 1.79 delay -1 settle -1 before 1.70 pass 1 departure 0.01]]
    ::isotau::measure::verdicts $latch $trials 1 point hold
} -returnCodes error -match glob -result {*before the data edge, not at the level it keeps*}
test latch-judge-6 {hold: a glitching reference names its departure} -body {
    set trials [list [dict create offset 1e-9 final 1.79 delay -1 settle -1 before 1.79 pass 0 departure 0.5]]
    ::isotau::measure::verdicts $latch $trials 1 point hold
} -returnCodes error -match glob -result {*reference run leaves the level it keeps by 0.5 V*}
test latch-judge-7 {hold: the deck and the replay must agree} -body {
    set trials [list [dict create offset 1e-9 final 1.79 delay -1 settle -1 before 1.79 pass 1 departure 0.01] \
        [dict create offset -1e-9 final 1.79 delay -1 settle -1 before 1.79 pass 1 departure 0.3]]
    ::isotau::measure::verdicts $latch $trials 1 point hold
} -returnCodes error -match glob -result {*trial 1: the deck judged 1 and the replay judges 0*}
test latch-judge-8 {setup room runs from the data edge at the found value} -body {
    list [::isotau::measure::settle_room setup 1e-10 2e-10 1e-9] [::isotau::measure::settle_room "" 1e-10 2e-10 1e-9]
} -result {1.3e-9 1.2e-9}

# RELEASE JUDGEMENT
# Recovery takes the flip-flop setup rule: the captured level within 10% of
# the reference clock to Q. Removal takes the latch hold rule at the cleared
# level: end under 5% of 1.8 V and never rise past 0.18 V after the clock.
proc release_trial {offset final before departure pass} {
    dict create offset $offset final $final delay -1 settle -1 before $before pass $pass departure $departure
}
proc removal_verdicts {trials} {
    set levels [::isotau::measure::constraint_levels $::dffr $::removal rise]
    ::isotau::measure::verdicts $::dffr $trials [dict get $levels expected] point \
        [::isotau::measure::latch_rule $levels]
}
proc recovery_verdicts {trials} {
    set levels [::isotau::measure::constraint_levels $::dffr $::recovery rise]
    ::isotau::measure::verdicts $::dffr $trials [dict get $levels expected] point \
        [::isotau::measure::latch_rule $levels]
}
test release-judge-1 {removal takes the latch hold rule, recovery the flip-flop rule} -body {
    list [::isotau::measure::latch_rule [::isotau::measure::constraint_levels $dffr $removal rise]] \
        [::isotau::measure::latch_rule [::isotau::measure::constraint_levels $dffr $recovery rise]]
} -result {hold {}}
test release-judge-2 {removal: a rise just inside 0.18 V passes, just past fails} -body {
    removal_verdicts [list [release_trial 5e-9 0.001 0.001 0.002 1] [release_trial 3e-10 0.001 0.001 0.1799 1] \
        [release_trial 2.9e-10 0.001 0.001 0.1801 0]]
} -result {1 1 0}
test release-judge-3 {removal: the output must end under 5% of the supply} -body {
    removal_verdicts [list [release_trial 5e-9 0.001 0.001 0.002 1] [release_trial 3e-10 0.0899 0.001 0.0899 1] \
        [release_trial 2.9e-10 0.0901 0.001 -1 0] [release_trial 2.8e-10 1.79 0.001 -1 0]]
} -result {1 1 0 0}
test release-judge-4 {removal: the output is judged at the cleared level before the edges} -body {
    removal_verdicts [list [release_trial 5e-9 0.001 0.001 0.002 1] [release_trial 2.9e-10 0.001 1.79 0.002 1]]
} -returnCodes error -result {point trial 1: the output is at 1.79 V before the data edge, not at the level it keeps}
test release-judge-5 {removal: a reference run that glitches past 0.18 V names its rise} -body {
    removal_verdicts [list [release_trial 5e-9 0.001 0.001 0.25 0]]
} -returnCodes error -result {point: the reference run leaves the level it keeps by 0.25 V}
test release-judge-6 {recovery: push-out just inside and just past 10%} -body {
    set trials {}
    foreach delay [list 3e-10 [expr {1.0999 * 3e-10}] [expr {1.1001 * 3e-10}]] pass {1 1 0} {
        lappend trials [dict create offset 1e-10 final 1.79 delay $delay settle 4e-10 before 0.001 pass $pass]
    }
    recovery_verdicts $trials
} -result {1 1 0}
test release-judge-7 {recovery: an output not at the cleared level before the clock fails} -body {
    recovery_verdicts [list [dict create offset 5e-9 final 1.79 delay 3e-10 settle 4e-10 before 1.79 pass 1]]
} -returnCodes error -result {point trial 0: the output is at 1.79 V before the edge, not at its old level}
test release-judge-8 {removal check: the inside value must let the clock through} -body {
    set reference [release_trial 5e-9 0.001 0.001 0.002 1]
    set written [release_trial 3e-10 0.001 0.001 0.01 1]
    set found {}
    foreach inside [list [release_trial 2.1e-10 1.79 0.001 -1 0] [release_trial 2.1e-10 0.001 0.001 0.05 1]] {
        set result [::isotau::measure::check_verdict $dffr [list $reference $written $inside] 0 1e-9 point hold]
        lappend found [dict get $result verdict] [dict get $result reference] [dict get $result reasons]
    }
    return $found
} -result {pass {} {} fail {} {{30% inside the written value the output still keeps its level}}}

test levels-10 {a delay arc is no constraint} -body {
    ::isotau::measure::constraint_levels $dff {pin Q related_pin CLK timing_type rising_edge sides {{}}} rise
} -returnCodes error -match glob -result {*not a setup, hold, recovery or removal arc*}

# BRACKET AND TIMELINE
# The bracket is the full clock and data ramps at the largest slews,
# whichever point holds them, stretched by the odd pad 1.0234567.
proc timeline {clock data} {
    ::isotau::measure::constraint_timeline $::dff $clock $data
}
test bracket-1 {largest slews set the bracket} -body {
    format %.6g [dict get [timeline {1e-11 1.5e-9 5e-10} {5e-10 1e-11 2e-10}] far]
} -result 3.41152e-09
test bracket-2 {the same slews in the other order} -body {
    format %.6g [dict get [timeline {5e-10 1.5e-9 1e-11} {2e-10 1e-11 5e-10}] far]
} -result 3.41152e-09
test bracket-3 {near end mirrors the far end} -body {
    set times [timeline {1e-11 1.5e-9} {5e-10 1.5e-9}]
    expr {[dict get $times near] == -[dict get $times far]}
} -result 1
test bracket-4 {data edges across each point's bracket start a window after the inputs settle, both kinds} -body {
    set clock {1e-11 1e-11 1.5e-9 1.5e-9}
    set data {1e-11 1.5e-9 1e-11 1.5e-9}
    set times [timeline $clock $data]
    set settled [dict get $times base]
    set bad {}
    foreach kind {setup hold} {
        set k 0
        foreach far [dict get $times fars] clock_slew $clock data_slew $data {
            foreach offset [list $far [expr {$far / 3.0}] 0.0 [expr {-$far / 3.0}] [expr {-$far}]] {
                lassign [::isotau::measure::trial_times $::dff $times $kind $k $clock_slew $data_slew $offset] cross
                set data_cross [expr {$kind eq "setup" ? $cross - $offset : $cross + $offset}]
                set start [expr {$data_cross - 0.5 * $data_slew / 0.6}]
                if {$start <= $settled + [dict get $times window] || $cross - 0.5 * $clock_slew / 0.6 <= $settled} {
                    lappend bad [list $kind $k $offset]
                }
            }
            incr k
        }
    }
    return $bad
} -result {}
test bracket-5 {stop leaves the clock ramp and the point's own window} -body {
    set times [timeline {1e-11 1.5e-9 1e-11} {5e-10 5e-10 1.5e-9}]
    set found {}
    foreach k {0 1 2} clock {1e-11 1.5e-9 1e-11} data {5e-10 5e-10 1.5e-9} {
        lassign [::isotau::measure::trial_times $::dff $times setup $k $clock $data 1e-10] cross stop
        lappend found [format %.6g [expr {$stop - $cross - $clock / 0.6}]]
    }
    return $found
} -result {6.25e-10 1.25e-09 1.25e-09}
test bracket-5.1 {a point's own window is half its larger ramp, at least half the window} -body {
    set times [timeline {1e-11 1e-9 1.5e-9} {1e-11 1e-11 1e-11}]
    lmap window [dict get $times windows] {format %.6g $window}
} -result {6.25e-10 8.33333e-10 1.25e-09}
test bracket-6 {the first point keeps the full bracket, a later one its own ramps and the window} -body {
    set times [timeline {1e-11 1e-11 1.5e-9} {1e-11 5e-10 1.5e-9}]
    lmap far [dict get $times fars] {format %.6g $far}
} -result {5.11728e-09 2.14926e-09 5.11728e-09}
test bracket-7 {a trial near the clock edge waits only for the quiet gap} -body {
    set times [timeline {1e-11 1.5e-9} {1e-11 1.5e-9}]
    set short [lindex [::isotau::measure::trial_times $::dff $times setup 0 1e-11 1e-11 1e-10] 0]
    set long [lindex [::isotau::measure::trial_times $::dff $times setup 0 1e-11 1e-11 [lindex [dict get $times fars] 0]] 0]
    list [format %.4g [expr {$short - [dict get $times base]}]] [format %.4g [expr {$long - $short}]]
} -result {1.367e-09 5.017e-09}

# JUDGEMENT
# Output must end within 5% of its rail and push out by at most 10%.
test judge-1 {just inside 10% push-out passes} -body {
    ::isotau::measure::passes $dff 1 1.79 [expr {1.0999 * 3e-10}] 3e-10
} -result 1
test judge-2 {just past 10% push-out fails} -body {
    ::isotau::measure::passes $dff 1 1.79 [expr {1.1001 * 3e-10}] 3e-10
} -result 0
test judge-3 {rising output just short of 95% fails} -body {
    list [::isotau::measure::passes $dff 1 1.7099 3e-10 3e-10] [::isotau::measure::passes $dff 1 1.7101 3e-10 3e-10]
} -result {0 1}
test judge-4 {falling output must end under 5%} -body {
    list [::isotau::measure::passes $dff 0 0.0901 3e-10 3e-10] [::isotau::measure::passes $dff 0 0.0899 3e-10 3e-10]
} -result {0 1}
test judge-5 {falling output past 10% push-out fails} -body {
    ::isotau::measure::passes $dff 0 0.01 [expr {1.1001 * 3e-10}] 3e-10
} -result 0

# RESULT RECORDS
proc record {point trial values} {
    dict create key [list point $point trial $trial] values $values
}
set good {offset 1e-9 final 1.8 delay 3e-10 settle 3.5e-10 before 0.001 pass 1}
test records-1 {trials come back in order} -body {
    set results [list [record 0 1 {offset -1e-9 final 0 delay -1 settle -1 before 0 pass 0}] [record 0 0 $::good]]
    set trials [lindex [::isotau::measure::point_trials $results 1 run] 0]
    list [llength $trials] [dict get [lindex $trials 0] offset] [dict get [lindex $trials 1] offset]
} -result {2 1e-9 -1e-9}
test records-2 {missing point fails} -body {
    ::isotau::measure::point_trials [list [record 0 0 $::good]] 2 run
} -returnCodes error -result {run: no result for point 1}
test records-3 {gap in the trials fails} -body {
    ::isotau::measure::point_trials [list [record 0 0 $::good] [record 0 2 $::good]] 1 run
} -returnCodes error -result {run: point 0 has 2 trials but no trial 1}
test records-4 {garbled key fails} -body {
    ::isotau::measure::point_trials [list [dict create key {point x trial 0} values $::good]] 1 run
} -returnCodes error -match glob -result {*is not 'point K trial J'*}
test records-5 {missing value fails} -body {
    ::isotau::measure::point_trials [list [record 0 0 {offset 1e-9 final 1.8 settle 3e-10 before 0 pass 1}]] 1 run
} -returnCodes error -result {run: result has no value 'delay'}
test records-6 {garbled number fails} -body {
    ::isotau::measure::point_trials [list [record 0 0 {offset 1e-9 final 1.8x delay 3e-10 settle 3e-10 before 0 pass 1}]] 1 run
} -returnCodes error -match glob -result {*final '1.8x' is not a number*}
test records-7 {duplicate trial fails} -body {
    ::isotau::measure::point_trials [list [record 0 0 $::good] [record 0 0 $::good]] 1 run
} -returnCodes error -match glob -result {*two results for point 0 trial 0*}
test records-8 {point past the count fails} -body {
    ::isotau::measure::point_trials [list [record 0 0 $::good] [record 1 0 $::good]] 1 run
} -returnCodes error -match glob -result {*point 1 of 1*}

# SEARCH REPLAY
# Trials as the deck makes them for a cell whose boundary is at BOUNDARY:
# below it the wrong value is stored, above it the delay grows toward the
# boundary and passes once within 10%. PLAN is a search plan.
proc cell_trials {boundary plan {reference 3e-10}} {
    set ::cell_boundary $boundary
    set ::cell_reference $reference
    set ::cell_trials {}
    catch {::isotau::measure::search_point $plan {} cell_judge}
    return $::cell_trials
}
proc cell_judge {x is_reference} {
    if {$x < $::cell_boundary} {
        set trial [dict create offset $x final 0.001 delay -1 settle -1 before 0.002 pass 0]
    } else {
        set delay [expr {$::cell_reference * (1.0 + 1e-11 / ($x - $::cell_boundary + 1e-11) * 0.2)}]
        if {$is_reference} {
            set delay $::cell_reference
        }
        set pass [expr {$delay <= 1.1 * $::cell_reference}]
        set trial [dict create offset $x final 1.799 delay $delay settle [expr {$delay + 5e-11}] \
            before 0.002 pass $pass]
    }
    lappend ::cell_trials $trial
    dict get $trial pass
}
proc replay_point {trials plan where} {
    set passed [::isotau::measure::verdicts $::dff $trials 1 $where]
    ::isotau::measure::search_replay $plan {} $trials $passed $where
}
set full_plan [::isotau::measure::plan 1e-9 -1e-9 full 1 near_first 1]
set pulse_plan [::isotau::measure::plan 1e-9 2e-10 full 1 near_first 1 near_ok 1]
test replay-1 {least passing offset within the stop width of the push-out limit} -body {
    set result [replay_point [cell_trials 1.2345e-10 $full_plan] $full_plan point]
    set limit [expr {1.2345e-10 + 1e-11}]
    list [expr {[dict get $result value] >= $limit}] \
        [expr {[dict get $result value] - [dict get $result low] <= 1e-12}] \
        [dict get $result transients] [dict get $result near_passed]
} -result {1 1 13 0}
test replay-2 {negative boundary} -body {
    set result [replay_point [cell_trials -3.3e-11 $full_plan] $full_plan point]
    expr {[dict get $result value] > -2.3e-11 && [dict get $result value] < -2.1e-11}
} -result 1
test replay-3 {failing reference names the point} -body {
    replay_point [cell_trials 2e-9 $full_plan] $full_plan {run point 4 (clock slew 1.5 ns, data slew 0.01 ns)}
} -returnCodes error -match glob -result {run point 4 (clock slew 1.5 ns, data slew 0.01 ns): the reference run ends at *}
test replay-4 {near end passing fails a constraint} -body {
    replay_point [cell_trials -2e-9 $full_plan] $full_plan {point 2}
} -returnCodes error -match glob -result {point 2: the near end of the bracket (-1e-9 s) passes as well*}
test replay-5 {near end passing is the answer for a pulse} -body {
    pick [replay_point [cell_trials 0 $pulse_plan] $pulse_plan point] {value near_passed transients}
} -result {2e-10 1 2}
test replay-6 {offset off the plan fails} -body {
    set trials [cell_trials 1.2345e-10 $full_plan]
    lset trials 5 [dict replace [lindex $trials 5] offset 1e-10]
    replay_point $trials $full_plan point
} -returnCodes error -match glob -result {point: trial 5 ran at 1e-10 s where the search gives *}
test replay-7 {deck verdict that disagrees fails} -body {
    set trials [cell_trials 1.2345e-10 $full_plan]
    lset trials 3 [dict replace [lindex $trials 3] pass [expr {1 - [dict get [lindex $trials 3] pass]}]]
    replay_point $trials $full_plan point
} -returnCodes error -match glob -result {point trial 3: the deck judged * and the replay judges *}
test replay-8 {missing trial fails} -body {
    set trials [cell_trials 1.2345e-10 $full_plan]
    replay_point [lrange $trials 0 end-1] $full_plan point
} -returnCodes error -match glob -result {point: the run stopped after 12 trials, before the search ended}
test replay-10 {output off its old level before the edge fails} -body {
    set trials [cell_trials 1.2345e-10 $full_plan]
    lset trials 7 [dict replace [lindex $trials 7] before 0.2]
    replay_point $trials $full_plan point
} -returnCodes error -match glob -result {point trial 7: the output is at 0.2 V before the edge, not at its old level}
test replay-9 {reference alone fails} -body {
    set trials [cell_trials 1.2345e-10 $full_plan]
    replay_point [lrange $trials 0 0] $full_plan point
} -returnCodes error -match glob -result {point: the run stopped after 1 trials, before the search ended}
test replay-11 {a point without its own reference is judged against its row's} -body {
    set plan [::isotau::measure::plan 1e-9 -1e-9 reference 0 left 0 half 16e-12]
    set ::cell_boundary 1e-10
    set ::cell_reference 3e-10
    set ::cell_trials {}
    ::isotau::measure::search_point $plan {1.3e-10} cell_judge
    set trials $::cell_trials
    set passed [::isotau::measure::verdicts $::dff $trials 1 point {} 3e-10]
    set result [::isotau::measure::search_replay $plan {1.3e-10} $trials $passed point]
    list [format %.4g [dict get $result value]] [dict get $result transients]
} -result {1.1e-10 9}

# SETTLING
# Room of 1 ns after the clock edge: a reference of 300 ps that settles at
# 970 ps reaches 1000 ps when pushed out by 10%.
test settle-1 {settling just past the room at the push-out limit fails} -body {
    ::isotau::measure::check_settle {delay 3e-10 settle 9.701e-10} 1e-9 point
} -returnCodes error -match glob -result {point: the output settles 1e-09 s after the clock edge*}
test settle-2 {settling just inside the room passes} -body {
    ::isotau::measure::check_settle {delay 3e-10 settle 9.699e-10} 1e-9 point
} -result {}

# CHECK VERDICT
# Reference 300 ps. The written value plus 1 ps must switch within 10%, the
# value 30% inside must not, and excess push-out there counts as a failure.
proc check_trials {written inside} {
    set reference {offset 5e-9 final 1.79 delay 3e-10 settle 3.5e-10 before 0.001 pass 1}
    set found [list $reference]
    foreach trial [list $written $inside] {
        lassign $trial final delay
        set pass [::isotau::measure::passes $::dff 1 $final $delay 3e-10]
        lappend found [dict create offset 1e-10 final $final delay $delay settle 4e-10 before 0.001 pass $pass]
    }
    return $found
}
test check-1 {written value holds, inside value pushes out past 10%} -body {
    set result [::isotau::measure::check_verdict $dff [check_trials {1.79 3.29e-10} {1.79 3.31e-10}] 1 1e-9 point]
    list [dict get $result verdict] [format %.3g [dict get $result inside pushout]] [dict get $result reference]
} -result {pass 10.3 0.3}
test check-2 {inside value in the wrong state is the expected failure} -body {
    set result [::isotau::measure::check_verdict $dff [check_trials {1.79 3.29e-10} {0.01 -1}] 1 1e-9 point]
    list [dict get $result verdict] [dict get $result inside delay]
} -result {pass {}}
test check-3 {written value pushing out just past 10% fails} -body {
    set result [::isotau::measure::check_verdict $dff [check_trials {1.79 3.301e-10} {0.01 -1}] 1 1e-9 point]
    list [dict get $result verdict] [dict get $result reasons]
} -result {fail {{at the written value plus 1 ps the output pushes out by 10.03%, past 10%}}}
test check-4 {inside value that still switches fails} -body {
    set result [::isotau::measure::check_verdict $dff [check_trials {1.79 3e-10} {1.79 3.2e-10}] 1 1e-9 point]
    list [dict get $result verdict] [dict get $result reasons]
} -result {fail {{30% inside the written value the output still switches within 10%}}}
test check-5 {written value in the wrong state fails} -body {
    set result [::isotau::measure::check_verdict $dff [check_trials {0.4 -1} {0.01 -1}] 1 1e-9 point]
    dict get $result reasons
} -result {{at the written value plus 1 ps the output ends at 0.4 V, not at its new level}}
test check-6 {a check cut short after the reference fails} -body {
    ::isotau::measure::check_verdict $dff [lrange [check_trials {1.79 3e-10} {0.01 -1}] 0 1] 1 1e-9 point
} -returnCodes error -result {point: 2 trials where 3 were due}

# PULSES
test pulse-1 {worst of two widths, larger second} -body {
    ::isotau::measure::pulse_worst {1 0.2 0 0.3}
} -result {0 0.3}
test pulse-2 {worst of two widths, larger first} -body {
    ::isotau::measure::pulse_worst {1 0.3 0 0.2}
} -result {1 0.3}
test pulse-3 {no widths fails} -body {
    ::isotau::measure::pulse_worst {}
} -returnCodes error -match glob -result {*no pulse widths*}
test pulse-4 {which edge of the pulse is active} -body {
    set found {}
    foreach active {rise fall} {
        set ctx $dff
        dict set ctx arcs clock active $active
        foreach level {high low} {
            lappend found [dict get [::isotau::measure::pulse_shape $ctx $level] leads]
        }
    }
    return $found
} -result {1 0 0 1}
test pulse-5 {garbled level fails} -body {
    ::isotau::measure::pulse_shape $dff middle
} -returnCodes error -match glob -result {*neither high nor low*}
test pulse-6 {narrowest full swing pulse is one ramp at 50% thresholds} -body {
    set times [::isotau::measure::pulse_timeline $dff [::isotau::measure::pulse_shape $dff high] {1e-11 3e-10 1.5e-9}]
    set found {}
    foreach near [dict get $times nears] {
        lappend found [format %.6g $near]
    }
    lappend found [format %.6g [dict get $times far]]
} -result {1.66667e-11 5e-10 2.5e-09 3.83796e-09}

# DECK TEXT
# Edges stay vectors: offsets go in with 17 digits and no time passes
# through $& text but the stop time.
proc deck_text {arc direction} {
    ::isotau::measure::constraint_deck $::dff $arc $direction {1e-11 1.5e-9} {5e-10 5e-10} \
        {1.2345678901234567e-9 -1.2345678901234567e-9 1.2345678901234567e-9 -1.2345678901234567e-9} \
        {{0 1} {1 0}} 1
}
test deck-latch-1 {latch setup deck: delay from the data edge, the new level kept from its arrival} -body {
    set text [::isotau::measure::constraint_deck $latch $latch_setup rise {1e-11 1.5e-9} {5e-10 5e-10} \
        {1e-9 -1e-9 1e-9 -1e-9} {{0 1} {1 0}} 1]
    list [regexp -line {^      meas tran delay trig v\(d\) val=0.9\d* rise=1 td=data_start targ v\(q\) val=0.9\d* cross=last td=data_start$} $text] \
        [regexp -line {^      meas tran reach when v\(q\)=1.71 rise=1 td=data_start$} $text] \
        [regexp -line {^      meas tran kept min v\(q\) from=reach to=stop$} $text] \
        [regexp -line {^      if departure <= 0.18000000000000002$} $text] \
        [regexp -line {^    print offset final delay settle before pass departure$} $text] \
        [regexp {@[A-Z_]+@} $text]
} -result {1 1 1 1 1 0}
test deck-latch-2 {latch hold deck: a falling captured level is kept as a maximum, with no push-out} -body {
    set text [::isotau::measure::constraint_deck $latch $latch_hold rise {1e-11 1.5e-9} {5e-10 5e-10} \
        {1e-9 -1e-9 1e-9 -1e-9} {{0 1} {1 0}} 1]
    list [regexp -line {^      meas tran kept max v\(q\) from=keep_from to=stop$} $text] \
        [regexp -line {^      let departure = -1 \* \(0 - kept\)$} $text] \
        [regexp {meas tran delay} $text] [regexp -line {^let data_cross = cross \+ x$} [string map {"    " ""} $text]]
} -result {1 1 0 1}
test deck-latch-3 {the flip-flop deck keeps its own judgement} -body {
    set text [::isotau::measure::constraint_deck $dff $setup rise {1e-11 1.5e-9} {5e-10 5e-10} \
        {1e-9 -1e-9 1e-9 -1e-9} {{0 1} {1 0}} 1]
    list [regexp {departure} $text] [regexp -line {^      meas tran delay trig v\(clk\) val=0.9\d* rise=1 td=clock_start} $text]
} -result {0 1}

# STIMULUS HISTORIES
# A DC-start deck holds the clock idle where the close-and-reopen deck
# pulses it, starts every input at its trial level, and sets a flip-flop's
# slave to the old state's code.
set dff_stored $dff
dict set dff_stored arcs storage {kind flip_flop clock CLK latches {} master L0 slave L1
    state_codes {0 {n_slave 0 n_other 1} 1 {n_slave 1 n_other 0}}}
proc history_deck {ctx arc direction history} {
    dict set ctx history $history
    ::isotau::measure::constraint_deck $ctx $arc $direction {1e-11} {5e-10} {1e-9 -1e-9} {{0 1} {1 0}} 1
}
proc history_lines {text} {
    list [regexp -inline -line {^    let clock\[5\] = .*$} $text] [regexp -inline -line {^    let clock\[7\] = .*$} $text] \
        [regexp -inline -line {^    let data\[1\] = .*$} $text] [regexp -inline -line {^(?:\.nodeset|\* close|\* latch).*$} $text]
}
test deck-history-1 {close and reopen: the clock pulses and the data starts at the old state's level} -body {
    string map {"    " ""} [history_lines [history_deck $dff_stored $hold rise reopen]]
} -result {{{let clock[5] = 1.8}} {{let clock[7] = 1.8}} {{let data[1] = 1.8}} {{* close and reopen before each trial}}}
test deck-history-2 {DC start of a flip-flop: no pulse, data at its first level, the slave set to the old state} -body {
    string map {"    " ""} [history_lines [history_deck $dff_stored $hold rise dc]]
} -result {{{let clock[5] = 0}} {{let clock[7] = 0}} {{let data[1] = 0}} {{.nodeset v(xdut.n_slave)=1.8 v(xdut.n_other)=0}}}
test deck-history-3 {DC start sets the code of the old state in both directions} -body {
    list [lindex [history_lines [history_deck $dff_stored $setup rise dc]] 3] \
        [lindex [history_lines [history_deck $dff_stored $setup fall dc]] 3]
} -result {{{.nodeset v(xdut.n_slave)=0 v(xdut.n_other)=1.8}} {{.nodeset v(xdut.n_slave)=1.8 v(xdut.n_other)=0}}}
test deck-history-4 {DC start of a latch: the gate stays open from the operating point, nothing is set} -body {
    set stored $latch
    dict set stored arcs storage {kind latch clock GATE_N latches {}}
    string map {"    " ""} [history_lines [history_deck $stored $latch_hold rise dc]]
} -result {{{let clock[5] = 0}} {{let clock[7] = 0}} {{let data[1] = 0}} {{* latch open from the operating point}}}
test deck-history-5 {a flip-flop arc file without state codes cannot start from DC} -body {
    set stored $dff
    dict set stored arcs storage {kind flip_flop clock CLK latches {} master L0 slave L1}
    history_deck $stored $setup rise dc
} -returnCodes error -result {dff: the arc file gives no slave code for each stored state, so no DC start can hold the old state}
test deck-history-6 {an unknown history fails} -body {
    history_deck $dff_stored $setup rise warm
} -returnCodes error -result {stimulus history 'warm' is none of reopen, dc}
test deck-history-7 {screened points each run alone on the full bracket with a reference} -body {
    lmap plan [::isotau::measure::screen_plans {3e-9 3e-9 3e-9}] {
        list [dict get $plan full] [dict get $plan reference] [dict get $plan near_first] [dict get $plan left] [dict get $plan near]
    }
} -result {{1 1 1 -1 -3e-9} {1 1 1 -1 -3e-9} {1 1 1 -1 -3e-9}}
test deck-history-8 {a screened point off the grid fails before any run} -body {
    ::isotau::measure::constraint_table $dff_stored $setup rise {0.01 0.5 1.5} {0.01 0.5 1.5} /nonexistent {{0 0} {3 2}}
} -returnCodes error -result {point 3 2 is not on the 0.01 0.5 1.5 by 0.01 0.5 1.5 grid}

test deck-release-1 {removal deck: release after the clock, the cleared 0 kept as a maximum, the run past the release} -body {
    set text [::isotau::measure::constraint_deck $dffr $removal rise {1e-11 1.5e-9} {5e-10 5e-10} \
        {1e-9 -1e-9 1e-9 -1e-9} {{0 1} {1 0}} 1]
    list [regexp -line {^    let data_cross = cross \+ x$} $text] \
        [regexp -line {^    let data\[5\] = 0$} $text] [regexp -line {^    let data\[9\] = 1.8$} $text] \
        [regexp -line {^    alter @vin_reset_b\[pwl\] = data$} $text] \
        [regexp -line {^      meas tran kept max v\(q\) from=clock_start to=stop$} $text] \
        [regexp -line {^      let departure = -1 \* \(0 - kept\)$} $text] \
        [regexp -line {^    if stop < data_start \+ data_ramp$} $text] \
        [regexp {meas tran delay} $text] [regexp {@[A-Z_]+@} $text]
} -result {1 1 1 1 1 1 1 0 0}
test deck-release-2 {recovery deck: release before the clock, judged by clock to Q, the run ends after the clock} -body {
    set text [::isotau::measure::constraint_deck $dffr $recovery rise {1e-11 1.5e-9} {5e-10 5e-10} \
        {1e-9 -1e-9 1e-9 -1e-9} {{0 1} {1 0}} 1]
    list [regexp -line {^    let data_cross = cross - x$} $text] \
        [regexp -line {^      meas tran delay trig v\(clk\) val=0.9\d* rise=1 td=clock_start targ v\(q\) val=0.9\d* cross=last td=clock_start$} $text] \
        [regexp -line {^    let stop = cross \+ clock_ramp \+ windows\[k\]$} $text] \
        [regexp {departure} $text] [regexp {@[A-Z_]+@} $text]
} -result {1 1 1 0 0}
test deck-release-3 {a removal trial ends the point's own window after the release or after the clock} -body {
    set times [timeline {1e-11 1e-11} {1e-11 1e-11}]
    set found [list [format %.4g [lindex [dict get $times windows] 1]]]
    foreach offset {2e-9 -2e-9} {
        lassign [::isotau::measure::trial_times $::dffr $times removal 1 1e-11 1e-11 $offset] cross stop
        set release [expr {$cross + $offset + 0.5 * 1e-11 / 0.6}]
        lappend found [format %.4g [expr {$stop - max($release, $cross + 1e-11 / 0.6)}]]
    }
    return $found
} -result {8.333e-12 8.333e-12 8.333e-12}

test deck-release-4 {recovery runs its reference at every point, removal once a row} -body {
    set found {}
    foreach {ctx arc} [list $dffr $recovery $dffr $removal $dff $setup $latch $latch_setup] {
        lappend found [::isotau::measure::reference_each [::isotau::measure::constraint_levels $ctx $arc rise]]
    }
    set text [::isotau::measure::constraint_deck $dffr $recovery rise {1e-11 1e-11} {1e-11 5e-10} {} {} 2]
    lappend found [regexp -line {^let refs\[1\] = 1$} $text]
} -result {1 0 0 1 1}

test deck-release-5 {only a kept-level deck runs past the end of its data edge} -body {
    set plain [::isotau::measure::constraint_deck $::dff $setup rise {1e-11} {5e-10} {1e-9 -1e-9} {{0 1} {1 0}} 1]
    set kept [::isotau::measure::constraint_deck $dffr $removal rise {1e-11} {5e-10} {1e-9 -1e-9} {{0 1} {1 0}} 1]
    list [regexp -line {^    let stop = cross \+ clock_ramp \+ windows\[k\]$} $plain] \
        [regexp {if stop < data_start} $plain] [regexp -line {^    let stop = stop \+ windows\[k\]$} $kept] \
        [regexp {@STOP@} $plain$kept]
} -result {1 0 1 0}

test deck-1 {offsets as 17-digit vector elements} -body {
    regexp -line {^let fixed\[1\] = -1\.2345678901234566e-09$} [deck_text $setup rise]
} -result 1
test deck-2 {only the stop time is text} -body {
    regexp -all {\$&} [deck_text $setup rise]
} -result 3
test deck-3 {setup data edge precedes the clock, hold follows it} -body {
    list [regexp {data_cross = cross - x} [deck_text $setup rise]] \
        [regexp {data_cross = cross \+ x} [deck_text $hold rise]]
} -result {1 1}
test deck-4 {falling data ramps from 1.8 V to 0} -body {
    set text [deck_text $setup fall]
    list [regexp -line {^    let data\[7\] = 1.8$} $text] [regexp -line {^    let data\[9\] = 0$} $text]
} -result {1 1}
test deck-5 {fixed offsets that do not fill the points fail} -body {
    ::isotau::measure::constraint_deck $::dff $setup rise {1e-11 1.5e-9} {5e-10 5e-10} {1e-9 -1e-9} {{0 1} {1 0}} 1
} -returnCodes error -match glob -result {*do not fill 2 points*}
test deck-6 {lone point is written twice so ngspice can index it} -body {
    regexp -line {^let clock_slews = vector\(2\)$} [::isotau::measure::constraint_deck $::dff $setup rise \
        {1e-11} {5e-10} {1e-9 -1e-9} {{0 1} {1 0}} 1]
} -result 1

cleanupTests
