package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require isotau::spice
package require isotau::discover

set cases [file join [file dirname [file normalize [info script]]] cases]

proc netlist_of {file cell} {
    ::isotau::spice::read [file join $::cases $file] $cell
}

# The kit's library. A missing PDK_ROOT fails the test that needs it.
# Discovered arcs are kept, so each cell is discovered once.
proc kit_netlist {cell} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set file [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    ::isotau::spice::read $file sky130_fd_sc_hd__$cell
}

proc kit_arcs {cell} {
    global kit_arcs
    if {![info exists kit_arcs($cell)]} {
        set kit_arcs($cell) [::isotau::discover::cell [kit_netlist $cell]]
    }
    return $kit_arcs($cell)
}

# {pin related_pin timing_type} of every arc, sorted
proc arc_set {arcs} {
    lsort [lmap arc [dict get $arcs arcs] {
        list [dict get $arc pin] [dict get $arc related_pin] [dict get $arc timing_type]
    }]
}

proc find_arc {arcs pin related type} {
    foreach arc [dict get $arcs arcs] {
        if {[dict get $arc pin] eq $pin && [dict get $arc related_pin] eq $related
                && [dict get $arc timing_type] eq $type} {
            return $arc
        }
    }
    error "no arc $related -> $pin $type"
}

# SWITCH LEVEL
proc model_of {file cell} {
    ::isotau::discover::model [::isotau::graph::build [netlist_of $file $cell]]
}

test strength-1 {shared charge: the gate node wins over the stack node (1 against 0)} -body {
    set model [model_of share.spice share]
    set state [::isotau::discover::start $model {E 0} {big 1 small 0}]
    set state [::isotau::discover::change $model $state {E 1}]
    list [dict get $state big] [dict get $state small] [dict get $state Y]
} -result {1 1 0}

test strength-2 {shared charge: the gate node wins over the stack node (0 against 1)} -body {
    set model [model_of share.spice share]
    set state [::isotau::discover::start $model {E 0} {big 0 small 1}]
    set state [::isotau::discover::change $model $state {E 1}]
    list [dict get $state big] [dict get $state small] [dict get $state Y]
} -result {0 0 1}

test strength-3 {charge holds while the pass transistor is off} -body {
    set model [model_of share.spice share]
    set state [::isotau::discover::start $model {E 0} {big 0 small 1}]
    list [dict get $state big] [dict get $state small]
} -result {0 1}

test strength-4 {a driven value overrides stored charge either way} -body {
    set model [model_of tg_latch.spice tg_latch]
    lmap stored {0 1} {
        set state [::isotau::discover::start $model {D 1 E 1} [list m $stored mb [expr {1 - $stored}]]]
        list [dict get $state m] [dict get $state Q]
    }
} -result {{0 1} {0 1}}

test discover-settle-1 {a ring that settles stays below the evaluation limit} -body {
    set model [model_of ring.spice ring]
    set state [dict merge [dict get $model base] {EN 0}]
    set count [::isotau::discover::settle $model state [dict get $model order]]
    list [expr {$count <= [dict get $model limit]}] [dict get $state n1] [dict get $state n3] [dict get $state Y]
} -result {1 1 1 0}

test discover-settle-2 {an oscillating ring passes the limit and is damped to X} -body {
    set model [model_of ring.spice ring]
    set state [::isotau::discover::start $model {EN 0} {}]
    set count [::isotau::discover::settle $model state {}]
    dict set state EN 1
    set count [::isotau::discover::settle $model state [dict get $model fanout EN]]
    list [expr {$count > [dict get $model limit]}] [dict get $state n1] [dict get $state n2] [dict get $state Y]
} -result {1 X X X}

# STORAGE
test storage-1 {transmission-gate latch: one latch on E, open while E is high} -body {
    set storage [::isotau::discover::storage [netlist_of tg_latch.spice tg_latch]]
    list [dict get $storage kind] [dict get $storage clock] \
        [dict remove [dict get $storage latches L0] codes nodes]
} -result {latch E {enable E transparent 1 opens rise closes fall}}

test storage-2 {clocked-inverter latch: one latch on E, open while E is high} -body {
    set storage [::isotau::discover::storage [netlist_of ci_latch.spice ci_latch]]
    list [dict get $storage kind] [dict remove [dict get $storage latches L0] codes nodes]
} -result {latch {enable E transparent 1 opens rise closes fall}}

# LATCH ARCS
# Triples of pin, related pin and timing_type with the edges of each arc.
proc latch_summary {arcs} {
    set found {}
    foreach arc [dict get $arcs arcs] {
        set edges {}
        dict for {edge info} [dict get $arc edges] {
            lappend edges $edge [dict get $info related] [dict get $info state]
        }
        set sense {}
        if {[dict exists $arc timing_sense]} {
            set sense [dict get $arc timing_sense]
        }
        lappend found [list [dict get $arc pin] [dict get $arc related_pin] [dict get $arc timing_type] $sense $edges]
    }
    return $found
}

test storage-3 {transmission-gate latch open while E is high: opening edge rises, closing edge falls} -body {
    set arcs [::isotau::discover::cell [netlist_of tg_latch.spice tg_latch]]
    list [dict get $arcs kind] [dict get $arcs clock] [dict get $arcs group] [latch_summary $arcs]
} -result {latch {pin E active fall opens rise} {type latch names {IQ IQ_N} enable E data_in D}\
{{D E setup_falling {} {rise fall 0 fall fall 1}} {D E hold_falling {} {rise fall 0 fall fall 1}}\
{E E min_pulse_width {} {rise rise 0}} {Q E rising_edge non_unate {rise rise 0 fall rise 1}}\
{Q D combinational positive_unate {rise rise 0 fall fall 1}}}}

test storage-3.1 {clocked-inverter latch gives the same arcs as the transmission-gate latch} -body {
    set arcs [::isotau::discover::cell [netlist_of ci_latch.spice ci_latch]]
    list [dict get $arcs clock] [dict get $arcs group] [latch_summary $arcs] [dict get $arcs store]
} -result {{pin E active fall opens rise} {type latch names {IQ IQ_N} enable E data_in D}\
{{D E setup_falling {} {rise fall 0 fall fall 1}} {D E hold_falling {} {rise fall 0 fall fall 1}}\
{E E min_pulse_width {} {rise rise 0}} {Q E rising_edge non_unate {rise rise 0 fall rise 1}}\
{Q D combinational positive_unate {rise rise 0 fall fall 1}}} {0 {D 0} 1 {D 1}}}

test storage-3.2 {latch open while GN is low with an inverted output: falling_edge, negative_unate D to QN} -body {
    set arcs [::isotau::discover::cell [netlist_of low_latch.spice low_latch]]
    list [dict get $arcs clock] [dict get $arcs group] [dict get $arcs pins QN function] [latch_summary $arcs]
} -result {{pin GN active rise opens fall} {type latch names {IQ IQ_N} enable !GN data_in D} IQ_N\
{{D GN setup_rising {} {rise rise 0 fall rise 1}} {D GN hold_rising {} {rise rise 0 fall rise 1}}\
{GN GN min_pulse_width {} {fall fall 0}} {QN GN falling_edge non_unate {rise fall 1 fall fall 0}}\
{QN D combinational negative_unate {rise fall 1 fall rise 0}}}}

test storage-3.3 {latch arcs: the transparent level is held on the data arc, the opening edge writes the new data} -body {
    set arcs [::isotau::discover::cell [netlist_of low_latch.spice low_latch]]
    set found {}
    foreach arc [dict get $arcs arcs] {
        if {[dict get $arc timing_type] in {combinational falling_edge}} {
            lappend found [dict get $arc edges rise before]
        }
    }
    set found
} -result {{D 0} {GN 0}}

test storage-3.4 {latch leakage states: transparent states store the data, closed states either bit} -body {
    dict get [::isotau::discover::cell [netlist_of tg_latch.spice tg_latch]] leakage_states
} -result {{D 0 E 0 IQ 0} {D 0 E 0 IQ 1} {D 0 E 1 IQ 0} {D 1 E 0 IQ 0} {D 1 E 0 IQ 1} {D 1 E 1 IQ 1}}

test storage-3.5 {dlxtn_1: the kit's latch has GATE_N falling to Q, D to Q and constraints on GATE_N rising} -body {
    set arcs [kit_arcs dlxtn_1]
    list [dict get $arcs group] [latch_summary $arcs]
} -result {{type latch names {IQ IQ_N} enable !GATE_N data_in D}\
{{D GATE_N setup_rising {} {rise rise 0 fall rise 1}} {D GATE_N hold_rising {} {rise rise 0 fall rise 1}}\
{GATE_N GATE_N min_pulse_width {} {fall fall 0}} {Q GATE_N falling_edge non_unate {rise fall 0 fall fall 1}}\
{Q D combinational positive_unate {rise rise 0 fall fall 1}}}}

test storage-3.7 {a latch forced while closed (dlrtp_1, RESET_B) stops naming the pin levels} -body {
    ::isotau::discover::cell [kit_netlist dlrtp_1]
} -returnCodes error -result {not built yet: sky130_fd_sc_hd__dlrtp_1 forces its latch while GATE is 0 ({D 0 RESET_B 0}); asynchronous pins of latches are not handled}

test storage-3.6 {latch arc files read back equal} -body {
    set arcs [::isotau::discover::cell [netlist_of low_latch.spice low_latch]]
    set file [file join [::tcltest::temporaryDirectory] low_latch.arcs]
    ::isotau::discover::write $arcs $file
    set back [::isotau::discover::read $file]
    file delete $file
    list [dict get $back kind] [expr {[dict get $back arcs] eq [dict get $arcs arcs]}] [dict get $back clock]
} -result {latch 1 {pin GN active rise opens fall}}

test storage-4 {rising flip-flop: master open while CLK is low, slave while high} -body {
    set storage [::isotau::discover::storage [netlist_of ms_rise.spice ms_rise]]
    list [dict get $storage kind] [dict get $storage master] [dict get $storage slave] \
        [dict get $storage latches L0 transparent] [dict get $storage latches L0 nodes] \
        [dict get $storage latches L1 transparent] [dict get $storage latches L1 nodes]
} -result {flip_flop L0 L1 0 {m mb} 1 {s sb}}

test storage-5 {a loop without a clocked gate fails} -body {
    ::isotau::discover::storage [netlist_of ring.spice ring]
} -returnCodes error -result "[file join $cases ring.spice]:2: storage loop through n1, n2, n3 is broken by no transmission gate or clocked inverter"

test storage-6 {a cell without a loop fails} -body {
    ::isotau::discover::storage [netlist_of inverter.spice inverter]
} -returnCodes error -result "[file join $cases inverter.spice]:2: inverter has no storage loop"

test storage-7 {dlxtn_1 is a latch open while GATE_N is low} -body {
    set storage [::isotau::discover::storage [kit_netlist dlxtn_1]]
    list [dict get $storage kind] [dict remove [dict get $storage latches L0] codes nodes]
} -result {latch {enable GATE_N transparent 0 opens fall closes rise}}

test storage-8 {dlclkp_2 is a clock gate on CLK} -body {
    set storage [::isotau::discover::storage [kit_netlist dlclkp_2]]
    list [dict get $storage kind] [dict remove [dict get $storage latches L0] codes nodes]
} -result {clock_gate {enable CLK transparent 0 opens fall closes rise}}

test storage-9 {dlclkp_2 arcs stop with a clear message} -body {
    ::isotau::discover::cell [kit_netlist dlclkp_2]
} -returnCodes error -result {not built yet: clock_gate arcs of sky130_fd_sc_hd__dlclkp_2 (on CLK)}

test storage-10 {the master is found in either latch order (dfxtp_1 first, dfrtp_4 second)} -body {
    list [dict get [kit_arcs dfxtp_1] storage master] [dict get [kit_arcs dfrtp_4] storage master]
} -result {L0 L1}

# LIMITS
proc inverters {count} {
    set ports {}
    set lines {}
    for {set k 0} {$k < $count} {incr k} {
        lappend ports A$k
        lappend lines "M${k}p Y A$k VPWR VPB pfet_x w=1" "M${k}n Y A$k VGND VNB nfet_x w=1"
    }
    set file [makeFile ".subckt wide [join $ports] VGND VNB VPB VPWR Y\n[join $lines \n]\n.ends\n" wide.spice]
    ::isotau::spice::read $file wide
}

test limit-1 {eight inputs pass the input limit} -body {
    ::isotau::discover::storage [inverters 8]
} -cleanup {
    removeFile wide.spice
} -returnCodes error -match glob -result "*: wide has no storage loop"

test limit-2 {nine inputs are one past the input limit} -body {
    ::isotau::discover::storage [inverters 9]
} -cleanup {
    removeFile wide.spice
} -returnCodes error -match glob -result "*: wide has 9 inputs; discovery enumerates at most 8"

test limit-3 {loop node limit: at two nodes passes, one past fails} -body {
    set saved $::isotau::discover::loop_node_limit
    set netlist [netlist_of ms_rise.spice ms_rise]
    set ::isotau::discover::loop_node_limit 2
    set at [dict get [::isotau::discover::storage $netlist] kind]
    set ::isotau::discover::loop_node_limit 1
    set past [catch {::isotau::discover::storage $netlist} message]
    list $at $past $message
} -cleanup {
    set ::isotau::discover::loop_node_limit $saved
} -result [list flip_flop 1 "[file join $cases ms_rise.spice]:2: storage loop through m, mb has more than 1 nodes to force"]

# FLIP-FLOPS OF OUR OWN
test flop-1 {rising flip-flop: clock edge, group and arc set} -body {
    set arcs [::isotau::discover::cell [netlist_of ms_rise.spice ms_rise]]
    list [dict get $arcs clock] [dict get $arcs group] [arc_set $arcs]
} -result {{pin CLK active rise} {type ff names {IQ IQ_N} clocked_on CLK next_state D} {{CLK CLK min_pulse_width} {D CLK hold_rising} {D CLK setup_rising} {Q CLK rising_edge}}}

test flop-2 {falling flip-flop: the edge that closes the master is fall} -body {
    set arcs [::isotau::discover::cell [netlist_of ms_fall.spice ms_fall]]
    list [dict get $arcs clock] [dict get $arcs group clocked_on] [arc_set $arcs] \
        [dict get [find_arc $arcs Q CLK falling_edge] edges]
} -result {{pin CLK active fall} !CLK {{CLK CLK min_pulse_width} {D CLK hold_falling} {D CLK setup_falling} {Q CLK falling_edge}} {rise {related fall before {D 1} state 0} fall {related fall before {D 0} state 1}}}

test flop-3 {falling flip-flop: master open while CLK is high} -body {
    set storage [::isotau::discover::storage [netlist_of ms_fall.spice ms_fall]]
    list [dict get $storage master] [dict get $storage latches L0 transparent] [dict get $storage latches L0 closes]
} -result {L0 1 fall}

# KIT FLIP-FLOPS
test dfxtp-1 {dfxtp_1: arc set as the kit ships it} -body {
    arc_set [kit_arcs dfxtp_1]
} -result {{CLK CLK min_pulse_width} {D CLK hold_rising} {D CLK setup_rising} {Q CLK rising_edge}}

test dfxtp-2 {dfxtp_1: ff group, store, clock and pins} -body {
    set arcs [kit_arcs dfxtp_1]
    list [dict get $arcs group] [dict get $arcs store] [dict get $arcs clock] [dict get $arcs pins] \
        [dict get $arcs rails]
} -result {{type ff names {IQ IQ_N} clocked_on CLK next_state D} {0 {D 0} 1 {D 1}} {pin CLK active rise} {CLK {direction input role clock pg {VPWR VGND}} D {direction input role data pg {VPWR VGND}} Q {direction output function IQ pg {VPWR VGND}}} {VPWR primary_power VGND primary_ground VPB nwell VNB pwell}}

test dfxtp-3 {dfxtp_1: CLK to Q is non_unate with both edges on the rising clock} -body {
    set arc [find_arc [kit_arcs dfxtp_1] Q CLK rising_edge]
    list [dict get $arc timing_sense] [dict get $arc edges] [dict get $arc sides]
} -result {non_unate {rise {related rise before {D 1} state 0} fall {related rise before {D 0} state 1}} {{}}}

test dfxtp-4 {dfxtp_1: setup and hold states, and eight leakage states} -body {
    set arcs [kit_arcs dfxtp_1]
    list [dict get [find_arc $arcs D CLK setup_rising] edges] [dict get [find_arc $arcs D CLK hold_rising] edges] \
        [llength [dict get $arcs leakage_states]] [lindex [dict get $arcs leakage_states] 0]
} -result {{rise {related rise before {} state 0} fall {related rise before {} state 1}} {rise {related rise before {} state 1} fall {related rise before {} state 0}} 8 {CLK 0 D 0 IQ 0}}

test dfrtp-1 {dfrtp_4: clear, recovery, removal and the reset pulse} -body {
    arc_set [kit_arcs dfrtp_4]
} -result {{CLK CLK min_pulse_width} {D CLK hold_rising} {D CLK setup_rising} {Q CLK rising_edge} {Q RESET_B clear} {RESET_B CLK recovery_rising} {RESET_B CLK removal_rising} {RESET_B RESET_B min_pulse_width}}

test dfrtp-2 {dfrtp_4: group, clear sense, store with the reset released} -body {
    set arcs [kit_arcs dfrtp_4]
    set clear [find_arc $arcs Q RESET_B clear]
    list [dict get $arcs group] [dict get $arcs store] [dict get $clear timing_sense] \
        [dict get $clear edges] [llength [dict get $clear sides]] [llength [dict get $arcs leakage_states]]
} -result {{type ff names {IQ IQ_N} clocked_on CLK next_state D clear !RESET_B} {0 {D 0 RESET_B 1} 1 {D 1 RESET_B 1}} positive_unate {fall {related fall before {CLK 0 D 0} state 1}} 4 12}

test edfxtp-1 {edfxtp_1: data enable arcs and next state} -body {
    set arcs [kit_arcs edfxtp_1]
    list [arc_set $arcs] [dict get $arcs group next_state] [dict get $arcs pins DE role] [dict get $arcs store]
} -result {{{CLK CLK min_pulse_width} {D CLK hold_rising} {D CLK setup_rising} {DE CLK hold_rising} {DE CLK setup_rising} {Q CLK rising_edge}} {(D&DE) | (IQ&!DE)} data_enable {0 {D 0 DE 1} 1 {D 1 DE 1}}}

test edfxtp-2 {edfxtp_1: side states, DE high for the clock arc, both D levels for DE} -body {
    set arcs [kit_arcs edfxtp_1]
    list [dict get [find_arc $arcs Q CLK rising_edge] sides] [dict get [find_arc $arcs D CLK setup_rising] sides] \
        [dict get [find_arc $arcs DE CLK setup_rising] sides] [dict get [find_arc $arcs DE CLK hold_rising] edges]
} -result {{{DE 1}} {{DE 1}} {{D 0} {D 1}} {rise {related rise before {D 0} state 1} fall {related rise before {D 0} state 1}}}

test sdfbbp-1 {sdfbbp_1: the whole arc set} -body {
    arc_set [kit_arcs sdfbbp_1]
} -result {{CLK CLK min_pulse_width} {D CLK hold_rising} {D CLK setup_rising} {Q CLK rising_edge} {Q RESET_B clear} {Q SET_B preset} {Q_N CLK rising_edge} {Q_N RESET_B preset} {Q_N SET_B clear} {RESET_B CLK recovery_rising} {RESET_B CLK removal_rising} {RESET_B RESET_B min_pulse_width} {RESET_B SET_B non_seq_hold_rising} {RESET_B SET_B non_seq_setup_rising} {SCD CLK hold_rising} {SCD CLK setup_rising} {SCE CLK hold_rising} {SCE CLK setup_rising} {SET_B CLK recovery_rising} {SET_B CLK removal_rising} {SET_B RESET_B non_seq_hold_rising} {SET_B RESET_B non_seq_setup_rising} {SET_B SET_B min_pulse_width}}

test sdfbbp-2 {sdfbbp_1: set-dominant group and roles} -body {
    set arcs [kit_arcs sdfbbp_1]
    list [dict get $arcs group] [lmap pin {CLK D RESET_B SCD SCE SET_B} {dict get $arcs pins $pin role}] \
        [dict get $arcs pins Q_N function]
} -result {{type ff names {IQ IQ_N} clocked_on CLK next_state {(D&!SCE) | (SCD&SCE)} clear !RESET_B preset !SET_B clear_preset_var1 H clear_preset_var2 L} {clock data reset scan_in scan_enable set} IQ_N}

test sdfbbp-3 {sdfbbp_1: each asynchronous arc typed by the value it forces} -body {
    set arcs [kit_arcs sdfbbp_1]
    lmap {pin related type} {Q RESET_B clear Q SET_B preset Q_N RESET_B preset Q_N SET_B clear} {
        dict get [find_arc $arcs $pin $related $type] timing_sense
    }
} -result {positive_unate negative_unate negative_unate positive_unate}

test sdfbbp-4 {sdfbbp_1: side states never assert the other asynchronous pin} -body {
    set arcs [kit_arcs sdfbbp_1]
    set clear [find_arc $arcs Q RESET_B clear]
    set clock [find_arc $arcs Q CLK rising_edge]
    set asserted 0
    foreach side [concat [dict get $clear sides] [dict get $clock sides]] {
        if {[dict exists $side SET_B] && [dict get $side SET_B] == 0} {
            incr asserted
        }
    }
    list [llength [dict get $clear sides]] [dict get $clock sides] $asserted \
        [dict get [find_arc $arcs RESET_B SET_B non_seq_setup_rising] edges]
} -result {16 {{SCE 0 RESET_B 1 SET_B 1} {SCE 1 RESET_B 1 SET_B 1}} 0 {rise {related rise before {CLK 0 D 0 SCD 0 SCE 0} state 1}}}

test sdfbbp-5 {sdfbbp_1: store picks the closest assignment for 1, and 80 leakage states} -body {
    set arcs [kit_arcs sdfbbp_1]
    list [dict get $arcs store] [llength [dict get $arcs leakage_states]]
} -result {{0 {D 0 SCD 0 SCE 0 RESET_B 1 SET_B 1} 1 {D 1 SCD 0 SCE 0 RESET_B 1 SET_B 1}} 80}

# ASYNCHRONOUS SET
# ms_set.spice lists its clock inverters last, as the kit does, so a clock
# edge reaches the latches it gates before the edge of its inverted copy.
test flop-set-1 {asynchronous set: the slave keeps its bit through the falling edge and takes D at the rising edge} -body {
    set model [model_of ms_set.spice ms_set]
    set found {}
    foreach D {0 1} {
        foreach bit {0 1} {
            set forced [list m [expr {1 - $bit}] mf $bit s $bit sb [expr {1 - $bit}]]
            set state [::isotau::discover::start $model [list CLK 1 D $D SET_B 1] $forced]
            set fallen [::isotau::discover::change $model $state {CLK 0}]
            set risen [::isotau::discover::change $model $fallen {CLK 1}]
            lappend found [list $D $bit [dict get $state s] [dict get $fallen s] [dict get $fallen sb] \
                [dict get $risen s] [dict get $risen Q]]
        }
    }
    set found
} -result {{0 0 0 0 1 0 0} {0 1 1 1 0 0 0} {1 0 0 0 1 1 1} {1 1 1 1 0 1 1}}

test flop-set-2 {asynchronous set: preset arcs, recovery and removal, and the ff group} -body {
    set arcs [::isotau::discover::cell [netlist_of ms_set.spice ms_set]]
    list [dict get $arcs group] [arc_set $arcs] [dict get $arcs pins SET_B role]
} -result {{type ff names {IQ IQ_N} clocked_on CLK next_state D preset !SET_B} {{CLK CLK min_pulse_width} {D CLK hold_rising} {D CLK setup_rising} {Q CLK rising_edge} {Q SET_B preset} {SET_B CLK recovery_rising} {SET_B CLK removal_rising} {SET_B SET_B min_pulse_width}} set}

test flop-set-3 {at the falling clock edge the inverted clock settles before the latches it gates} -body {
    set graph [::isotau::graph::build [netlist_of ms_set.spice ms_set]]
    set model [::isotau::discover::model $graph]
    set of [dict get $graph component_of]
    set state [::isotau::discover::start $model {CLK 1 D 0 SET_B 1} {m 1 mf 0 s 0 sb 1}]
    set ::order {}
    rename ::isotau::discover::evaluate ::isotau::discover::evaluate_traced
    proc ::isotau::discover::evaluate {model id state_name damp} {
        upvar 1 $state_name state
        lappend ::order $id
        ::isotau::discover::evaluate_traced $model $id state $damp
    }
    ::isotau::discover::change $model $state {CLK 0}
    set inverter [lsearch $::order [dict get $of cp]]
    list [expr {$inverter >= 0}] [expr {$inverter < [lsearch $::order [dict get $of m]]}] \
        [expr {$inverter < [lsearch $::order [dict get $of s]]}]
} -cleanup {
    rename ::isotau::discover::evaluate {}
    rename ::isotau::discover::evaluate_traced ::isotau::discover::evaluate
} -result {1 1 1}

test flop-set-4 {a slave bit lost to X at the other edge is named as such, not as a change at both edges} -setup {
    rename ::isotau::discover::clocked_bit ::isotau::discover::clocked_bit_real
    proc ::isotau::discover::clocked_bit {context assignment stored level} {
        if {$level == [dict get [lindex [dict get $context latches] [dict get $context master]] transparent]} {
            return X
        }
        ::isotau::discover::clocked_bit_real $context $assignment $stored $level
    }
} -body {
    ::isotau::discover::cell [netlist_of ms_set.spice ms_set]
} -cleanup {
    rename ::isotau::discover::clocked_bit {}
    rename ::isotau::discover::clocked_bit_real ::isotau::discover::clocked_bit
} -returnCodes error -result "[file join $cases ms_set.spice]:2: the slave of ms_set loses its bit to X at the falling edge of CLK ({D 0}, bit 0)"

test dfstp-1 {dfstp_1: the kit's flip-flop with asynchronous set discovers its preset arcs} -body {
    set arcs [kit_arcs dfstp_1]
    list [dict get $arcs group] [arc_set $arcs] [dict get [find_arc $arcs Q SET_B preset] timing_sense]
} -result {{type ff names {IQ IQ_N} clocked_on CLK next_state D preset !SET_B} {{CLK CLK min_pulse_width} {D CLK hold_rising} {D CLK setup_rising} {Q CLK rising_edge} {Q SET_B preset} {SET_B CLK recovery_rising} {SET_B CLK removal_rising} {SET_B SET_B min_pulse_width}} negative_unate}

test dfstp-2 {dfbbn_1 and sdfstp_1 discover as well, with their set pins} -body {
    list [dict get [kit_arcs dfbbn_1] group clocked_on] [dict get [kit_arcs dfbbn_1] group preset] \
        [dict get [kit_arcs sdfstp_1] group next_state] [dict get [kit_arcs sdfstp_1] group preset]
} -result {!CLK_N !SET_B {(D&!SCE) | (SCD&SCE)} !SET_B}

# LOOP CLASS
# arcset_kit.spice: kit_dff a flip-flop, kit_shifter a level shifter on two
# supplies, kit_nand a gate, kit_decap two transistors with drain on source.
test loop-class-1 {flip-flop clocked, level shifter unclocked, gate and decap without a loop} -body {
    lmap cell {kit_dff kit_shifter kit_nand kit_decap} {
        ::isotau::discover::loop_class [netlist_of arcset_kit.spice $cell]
    }
} -result {{class clocked loops {{m mb} {s sb}}} {class unclocked loops {{x y}}} {class none loops {}} {class none loops {}}}

test loop-class-2 {the level shifter's two supplies are rails, and strict discovery still refuses them} -body {
    set netlist [netlist_of arcset_kit.spice kit_shifter]
    set scan [::isotau::graph::loop_scan $netlist]
    list [dict get $scan power] [dict get $scan ground] [dict get $scan inputs] \
        [catch {::isotau::discover::cell $netlist} message] $message
} -result [list {VLOW VPWR} VGND A 1 "[file join $cases arcset_kit.spice]:63: kit_shifter has 2 power rails (VLOW VPWR), not one"]

test loop-class-3 {the kit's level shifter and a keep-alive buffer} -body {
    lmap cell {lpflow_lsbuf_lh_isowell_4 lpflow_clkbufkapwr_1} {
        dict get [::isotau::discover::loop_class [kit_netlist $cell]] class
    }
} -result {unclocked none}

test loop-class-4 {xor3_1: a component gated by its own node is a clocked loop, and discovery stops naming the cell and the loop} -body {
    set netlist [kit_netlist xor3_1]
    list [::isotau::discover::loop_class $netlist] [catch {::isotau::discover::cell $netlist} message] \
        [regsub {^.*:[0-9]+: } $message ""]
} -result {{class clocked loops a_931_365} 1 {storage loop of sky130_fd_sc_hd__xor3_1 through a_931_365 never holds a value}}

# EXPRESSIONS
test expression-1 {single literals, plain and inverted} -body {
    list [::isotau::discover::expression {D IQ} {10 11}] [::isotau::discover::expression {D IQ} {00 01}]
} -result {D !D}

test expression-2 {data enable and scan select keep only essential terms} -body {
    list [::isotau::discover::expression {D DE IQ} {001 101 110 111}] \
        [::isotau::discover::expression {D SCD SCE IQ} {0110 0111 1000 1001 1100 1101 1110 1111}]
} -result {{(D&DE) | (IQ&!DE)} {(D&!SCE) | (SCD&SCE)}}

test expression-3 {constants} -body {
    list [::isotau::discover::expression {D IQ} {}] [::isotau::discover::expression {D IQ} {00 01 10 11}]
} -result {0 1}

# ARC FILES
test file-1 {written arcs read back equal, first line names the tool} -body {
    set arcs [kit_arcs dfxtp_1]
    set file [file join [temporaryDirectory] dfxtp_1.arcs]
    ::isotau::discover::write $arcs $file
    set channel [open $file]
    set first [gets $channel]
    close $channel
    set again [::isotau::discover::read $file]
    file delete $file
    list $first [expr {$again eq $arcs}]
} -result {{# generated by isotau discover from the netlist of sky130_fd_sc_hd__dfxtp_1} 1}

test file-2 {sdfbbp_1 arcs read back equal} -body {
    set arcs [kit_arcs sdfbbp_1]
    set file [file join [temporaryDirectory] sdfbbp_1.arcs]
    ::isotau::discover::write $arcs $file
    set again [::isotau::discover::read $file]
    file delete $file
    expr {$again eq $arcs}
} -result 1

test file-3 {a missing arc file fails} -body {
    ::isotau::discover::read [file join [temporaryDirectory] none.arcs]
} -returnCodes error -result "[file join [temporaryDirectory] none.arcs]: no such arc file"

test file-4 {a file without the header fails} -setup {
    set file [makeFile "cell x\nkind flip_flop\n" plain.arcs]
} -body {
    ::isotau::discover::read $file
} -cleanup {
    removeFile plain.arcs
} -returnCodes error -result "[file join [temporaryDirectory] plain.arcs]:1: not an arc file of isotau discover"

test file-5 {unbalanced braces fail at the line where they start} -setup {
    set file [makeFile "# generated by isotau discover\ncell x\nkind flip_flop\npins \{\n    CLK \{direction input\n" open.arcs]
} -body {
    ::isotau::discover::read $file
} -cleanup {
    removeFile open.arcs
} -returnCodes error -result "[file join [temporaryDirectory] open.arcs]:4: unbalanced braces from here to the end"

test file-6 {a line with three words fails} -setup {
    set file [makeFile "# generated by isotau discover\ncell x y\n" three.arcs]
} -body {
    ::isotau::discover::read $file
} -cleanup {
    removeFile three.arcs
} -returnCodes error -result "[file join [temporaryDirectory] three.arcs]:2: expected a key and a value"

test file-7 {a missing key fails} -setup {
    set arcs [dict remove [kit_arcs dfxtp_1] store]
    set file [file join [temporaryDirectory] nostore.arcs]
    ::isotau::discover::write $arcs $file
} -body {
    ::isotau::discover::read $file
} -cleanup {
    file delete $file
} -returnCodes error -result "[file join [temporaryDirectory] nostore.arcs]: no store"

test file-8 {an arc naming an unknown pin fails} -setup {
    set arcs [kit_arcs dfxtp_1]
    dict set arcs arcs [list {pin E related_pin CLK timing_type setup_rising edges {} sides {{}}}]
    set file [file join [temporaryDirectory] badpin.arcs]
    ::isotau::discover::write $arcs $file
} -body {
    ::isotau::discover::read $file
} -cleanup {
    file delete $file
} -returnCodes error -result "[file join [temporaryDirectory] badpin.arcs]: arc 0 names pin E, which is not in pins"


# MODEL CARDS
# Copies of small netlists with one line changed. The kit's own models type
# every device.
proc kit_text {cell} {
    set file [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    ::isotau::spice::text $file sky130_fd_sc_hd__$cell
}

proc changed_case {name from to} {
    set text [::tcltest::viewFile [file join $::cases $name]]
    if {[string first $from $text] < 0} {
        error "no '$from' in $name"
    }
    makeFile [string map [list $from $to] $text] changed_$name
}

set tg_arcs [::isotau::discover::cell [netlist_of tg_latch.spice tg_latch]]

test models-1 {dfxtp_1 with X5 on nokit_mystery: discovery stops naming the line, the device and the model} -setup {
    set text [kit_text dfxtp_1]
    if {![regsub -line {^(X5 .*) sky130_fd_pr__\S+} $text {\1 nokit_mystery} changed]} {
        error "no device X5 in dfxtp_1"
    }
    set file [makeFile $changed mystery.spice]
} -body {
    set netlist [::isotau::spice::read $file sky130_fd_sc_hd__dfxtp_1]
    list [catch {::isotau::discover::cell $netlist} message] $message \
        [catch {::isotau::discover::loop_class $netlist} scan] $scan
} -cleanup {
    removeFile mystery.spice
} -result [list 1 "[file join [temporaryDirectory] mystery.spice]:7: X5: model nokit_mystery resolves to no primitive (no subcircuit or model card of that name in the tt section, the netlist or the kit's cells)" \
    1 "[file join [temporaryDirectory] mystery.spice]:7: X5: model nokit_mystery resolves to no primitive (no subcircuit or model card of that name in the tt section, the netlist or the kit's cells)"]

test models-2 {a device typed by its name only is switched, but never reaches an arc file} -setup {
    set file [changed_case tg_latch.spice "M5 dn eb m VPB sky130_fd_pr__pfet_01v8_hvt" "M5 dn eb m VPB nokit_pfet_guess"]
} -body {
    set netlist [::isotau::spice::read $file tg_latch]
    list [dict get $netlist guessed] [dict get [::isotau::discover::storage $netlist] kind] \
        [catch {::isotau::discover::cell $netlist} message] $message
} -cleanup {
    removeFile changed_tg_latch.spice
} -result [list M5 latch 1 "[file join [temporaryDirectory] changed_tg_latch.spice]:11: M5: model nokit_pfet_guess resolves to no primitive (no subcircuit or model card of that name in the tt section, the netlist or the kit's cells)"]

test models-3 {a resistor inside the latch conducts, and it, a diode and a capacitor are recorded} -setup {
    set file [changed_case tg_latch.spice "M6 mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\nM7 mb m" \
        "M6 split m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\nXR20 split mb sky130_fd_pr__res_generic_po w=0.48 l=0.045\nXD21 VNB D sky130_fd_pr__diode_pw2nd_05v5 perim=2.64 area=0.4347\nC22 Q VGND 1f\nM7 split m"]
} -body {
    set arcs [::isotau::discover::cell [::isotau::spice::read $file tg_latch]]
    list [expr {[dict remove $arcs passive] eq $tg_arcs}] [dict exists $tg_arcs passive] [dict get $arcs passive]
} -cleanup {
    removeFile changed_tg_latch.spice
} -result {1 0 {{name C22 kind capacitor nodes {Q VGND}} {name XR20 kind resistor nodes {split mb} model sky130_fd_pr__res_generic_po} {name XD21 kind diode nodes {VNB D} model sky130_fd_pr__diode_pw2nd_05v5}}}

test models-3.1 {the recorded resistors, diodes and capacitors read back from the arc file} -setup {
    set arcs $tg_arcs
    dict set arcs passive {{name XR20 kind resistor nodes {split mb} model sky130_fd_pr__res_generic_po} {name C22 kind capacitor nodes {Q VGND}}}
    set file [file join [temporaryDirectory] passive.arcs]
    ::isotau::discover::write $arcs $file
} -body {
    lrange [dict get [::isotau::discover::read $file] passive] 0 end
} -cleanup {
    file delete $file
} -result {{name XR20 kind resistor nodes {split mb} model sky130_fd_pr__res_generic_po} {name C22 kind capacitor nodes {Q VGND}}}

test models-4 {a resistor that ties a node to a rail: the loop scan goes on, discovery stops naming it} -setup {
    set file [changed_case tg_latch.spice "* output\n" "* output\nXR20 mb VPWR sky130_fd_pr__res_generic_po w=0.48 l=0.045\n"]
} -body {
    set netlist [::isotau::spice::read $file tg_latch]
    list [dict get [::isotau::discover::loop_class $netlist] class] \
        [catch {::isotau::discover::cell $netlist} message] $message
} -cleanup {
    removeFile changed_tg_latch.spice
} -result [list clocked 1 "[file join [temporaryDirectory] changed_tg_latch.spice]:2: resistor XR20 of tg_latch ties a node to a rail; discovery does not hold constant nodes"]

test models-5 {a resistor between two ports: the loop scan goes on, discovery stops naming the ports} -setup {
    set file [changed_case tg_latch.spice "* output\n" "* output\nXR20 Q D sky130_fd_pr__res_generic_po w=0.48 l=0.045\n"]
} -body {
    set netlist [::isotau::spice::read $file tg_latch]
    list [dict get [::isotau::discover::loop_class $netlist] class] \
        [catch {::isotau::discover::cell $netlist} message] $message
} -cleanup {
    removeFile changed_tg_latch.spice
} -result [list clocked 1 "[file join [temporaryDirectory] changed_tg_latch.spice]:2: resistors join ports of tg_latch (Q to D); discovery keeps each port a pin of its own"]

test models-6 {conb_1, diode_2 and macro_sparecell do not stop the kit-wide comparison} -setup {
    package require isotau::arcset
    set cells {dfxtp_1 conb_1 diode_2 macro_sparecell}
    set spice [makeFile [join [lmap cell $cells {kit_text $cell}] \n] four_cells.spice]
    set liberty [makeFile "library (nokit_plain) \{\n    cell (nokit_plain) \{\n        pin (Y) \{\n            direction : output;\n        \}\n    \}\n\}\n" nokit_plain.lib]
} -body {
    set result [::isotau::arcset::kit run $spice $liberty]
    list [dict get $result counts scanned] [dict get $result counts stopped] [dict keys [dict get $result cells]]
} -cleanup {
    removeFile four_cells.spice
    removeFile nokit_plain.lib
} -result {4 0 sky130_fd_sc_hd__dfxtp_1}

# SLAVE CODES OF EACH STORED STATE
# A DC start of a constraint trial sets these on the slave. On dfxtp_1 at tt an
# ngspice operating point with CLK low and a_891_413 set high gives Q at
# 1.80 V, for D at either level.
test state-codes-1 {dfxtp_1: IQ 1 holds a_891_413 high} -body {
    dict get [kit_arcs dfxtp_1] storage state_codes
} -result {0 {a_891_413 0 a_1059_315 1} 1 {a_891_413 1 a_1059_315 0}}
test state-codes-2 {sdfbbp_1, whose IQ is the slave bit inverted: IQ 1 holds a_1714_47 low} -body {
    dict get [kit_arcs sdfbbp_1] storage state_codes
} -result {0 {a_1714_47 1 a_1887_21 0} 1 {a_1714_47 0 a_1887_21 1}}
test state-codes-3 {the codes of IQ 0 and 1 differ on every slave node, for either clock edge} -body {
    lmap case {{ms_rise.spice ms_rise} {ms_fall.spice ms_fall}} {
        set codes [dict get [::isotau::discover::cell [netlist_of {*}$case]] storage state_codes]
        set apart 1
        dict for {node bit} [dict get $codes 0] {
            if {[dict get $codes 1 $node] == $bit} {
                set apart 0
            }
        }
        list [dict size [dict get $codes 0]] $apart
    }
} -result {{2 1} {2 1}}
test state-codes-4 {a latch has no slave codes} -body {
    dict exists [kit_arcs dlxtn_1] storage state_codes
} -result 0

cleanupTests
