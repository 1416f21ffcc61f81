package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require isotau::measure
package require isotau::liberty
package require sha256

# CONTEXT
# A flip-flop with an active-low reset, in the form context builds it, with
# the write ramp and settling floor of a 0.01 to 1.5 ns grid.
set dffr [dict create cell dffr corner tt vdd 1.8 netlist /none.spice \
    ports {CLK D RESET_B VGND VNB VPB VPWR Q} models "* models" \
    arcs {
        rails {VGND primary_ground VNB pwell VPB nwell VPWR primary_power}
        pins {CLK {direction input role clock pg {VPWR VGND}} D {direction input role data pg {VPWR VGND}}
              RESET_B {direction input role reset pg {VPWR VGND}} Q {direction output function IQ pg {VPWR VGND}}}
        store {0 {D 0 RESET_B 1} 1 {D 1 RESET_B 1}}
        clock {pin CLK active rise}
    } \
    time 1e-9 capacitance 1e-12 span 0.6 reltol 1e-4 step 2e-12 \
    v_in_rise 0.9 v_in_fall 0.9 v_out_rise 0.9 v_out_fall 0.9 \
    slew_low_rise 0.36 slew_high_rise 1.44 slew_low_fall 0.36 slew_high_fall 1.44 \
    init_ramp 1.6666666666666667e-11 settle 1.25e-9]

proc clear_arc {sides} {
    set cases {}
    foreach side $sides {
        lappend cases [dict create side $side edges [dict create fall [dict create related fall before $side state 1]]]
    }
    dict create pin Q related_pin RESET_B timing_type clear timing_sense positive_unate \
        edges [dict create fall [dict create related fall before [lindex $sides 0] state 1]] \
        sides $sides cases $cases
}
set four {{CLK 0 D 0} {CLK 0 D 1} {CLK 1 D 0} {CLK 1 D 1}}

# DECK WAVEFORMS
# The control block is read back at point K: every vector element is worked
# out, and each source's waveform becomes a list of level changes.
proc substitute {text vectors k} {
    while {[regexp {([A-Za-z_]\w*)\[k\]} $text whole name]} {
        set text [string map [list $whole [lindex [dict get $vectors $name] $k]] $text]
    }
    if {[dict exists $vectors ramp]} {
        regsub -all {\mramp\M} $text [dict get $vectors ramp] text
    }
    expr $text
}
proc waves {deck k} {
    set vectors {}
    set waves {}
    foreach line [split $deck \n] {
        set line [string trim $line]
        if {[regexp {^let (\w+) = vector\((\d+)\)$} $line -> name size]} {
            dict set vectors $name [lrepeat $size {}]
        } elseif {[regexp {^let (\w+)\[(\d+)\] = (.+)$} $line -> name index value]} {
            set values [dict get $vectors $name]
            lset values $index [substitute $value $vectors $k]
            dict set vectors $name $values
        } elseif {[regexp {^let (ramp|from) = (.+)$} $line -> name value]} {
            dict set vectors $name [substitute $value $vectors $k]
        } elseif {[regexp {^alter @(\w+)\[pwl\] = (\w+)$} $line -> source name]} {
            dict set waves $source [dict get $vectors $name]
        }
    }
    list $waves $vectors
}
# Level changes of every source in time order, and the time of the measured
# edge (the deck's FROM) against the last change.
proc events {deck k} {
    lassign [waves $deck $k] waves vectors
    set found {}
    dict for {source wave} $waves {
        set previous {}
        foreach {time level} $wave {
            if {$previous ne "" && $level != [lindex $previous 1]} {
                lappend found [list [lindex $previous 0] "$source [lindex $previous 1]->$level"]
            }
            set previous [list $time $level]
        }
    }
    set found [lsort -real -index 0 $found]
    set initial {}
    dict for {source wave} $waves {
        lappend initial $source [lindex $wave 1]
    }
    list [lmap event $found {lindex $event 1}] \
        [expr {[lindex $found end 0] == [dict get $vectors from]}] $initial
}
proc async_deck {side} {
    set arc [clear_arc $::four]
    dict set arc side $side
    ::isotau::measure::delay_deck $::dffr $arc fall {1e-11 1.5e-9} {5e-16 5.5e-13} {1e-9 6e-9}
}

test async-deck-1 {clock writes the state, returns, moves to its side level, D follows, then RESET_B falls} -body {
    set deck [async_deck {CLK 1 D 0}]
    list [events $deck 0] [events $deck 1]
} -result [lrepeat 2 {{{vin_clk 0->1.8} {vin_clk 1.8->0} {vin_clk 0->1.8} {vin_d 1.8->0} {vin_reset_b 1.8->0}} 1 {vin_clk 0 vin_reset_b 1.8 vin_d 1.8}}]
test async-deck-2 {a side state at the store levels moves nothing before the edge} -body {
    events [async_deck {CLK 0 D 1}] 1
} -result {{{vin_clk 0->1.8} {vin_clk 1.8->0} {vin_reset_b 1.8->0}} 1 {vin_clk 0 vin_reset_b 1.8 vin_d 1.8}}
test async-deck-3 {delay from RESET_B falling to Q falling, transition 80 to 20%} -body {
    set deck [async_deck {CLK 0 D 0}]
    list [regexp {meas tran delay trig v\(reset_b\) val=0\.90*2 fall=1 td=from targ v\(q\) val=0\.90*2 fall=1 td=from} $deck] \
        [regexp {meas tran transition trig v\(q\) val=1\.439*9 fall=1 td=from targ v\(q\) val=0\.359*9 fall=1 td=from} $deck]
} -result {1 1}
test async-deck-4 {every step waits the settling floor after the ramp before it} -body {
    lassign [waves [async_deck {CLK 1 D 0}] 0] waves vectors
    lmap {a b} [list returns moves moves changes changes edges] {
        format %.4g [expr {([lindex [dict get $vectors $b] 0] - [lindex [dict get $vectors $a] 0]) / 1e-9}]
    }
} -result {1.267 1.267 1.267}
test async-deck-6 {a one-point deck writes each vector twice, since ngspice cannot index a scalar, and runs it once} -body {
    set arc [clear_arc $four]
    dict set arc side {CLK 1 D 0}
    set deck [::isotau::measure::delay_deck $dffr $arc fall {1e-11} {5e-16} {1e-9}]
    list [regexp -line {^let npoint = 1$} $deck] [regexp -all -line {^let \w+ = vector\(2\)$} $deck] \
        [regexp -line {^let moves\[0\] = (\S+)\nlet moves\[1\] = \1$} $deck] [lindex [events $deck 0] 0]
} -result {1 7 1 {{vin_clk 0->1.8} {vin_clk 1.8->0} {vin_clk 0->1.8} {vin_d 1.8->0} {vin_reset_b 1.8->0}}}
test async-deck-5 {the clock-to-Q and combinational decks are those of commit 6575c2d, byte for byte} -body {
    set flop [dict replace $dffr arcs [dict replace [dict get $dffr arcs] \
        pins {CLK {direction input role clock pg {VPWR VGND}} D {direction input role data pg {VPWR VGND}}
              Q {direction output function IQ pg {VPWR VGND}}} store {0 {D 0} 1 {D 1}}] \
        ports {CLK D VGND VNB VPB VPWR Q} cell dff]
    list [::sha2::sha256 -hex [::isotau::measure::delay_deck $flop \
            {pin Q related_pin CLK timing_type rising_edge edges {rise {related rise before {D 1} state 0}}} \
            rise {1e-11 1.5e-9} {5e-16 5.5e-13} {1e-9 6e-9}]] \
        [::sha2::sha256 -hex [::isotau::measure::delay_deck $flop \
            {pin Q related_pin D timing_type combinational edges {fall {related fall before {CLK 1} state 1}}} \
            fall {1e-11 1.5e-9} {5e-16 5.5e-13} {1e-9 6e-9}]]
} -result {3530ead9d751857119b7962e99d801d7104c47b859b2a64ef2f61fb47ff3258d 0f750cbcdfde1d68906d2f3521b0b829f4ee944b4e3139f6d858e7f605b06bc6}

# LEVELS
test async-levels-1 {levels of one side state} -body {
    set arc [clear_arc $four]
    dict set arc side {CLK 1 D 0}
    ::isotau::measure::async_levels $dffr $arc fall
} -result {clock 1 related {1 0} others {D {1 0}}}
test async-levels-2 {a store assignment that misses a pin fails} -body {
    set ctx $dffr
    dict set ctx arcs store 1 {RESET_B 1}
    ::isotau::measure::async_levels $ctx [clear_arc $four] fall
} -returnCodes error -result {arc RESET_B->Q fall: store assignment sets no level for D}
test async-levels-3 {a side state that misses a pin fails} -body {
    set arc [clear_arc {{CLK 0} {CLK 1}}]
    dict set arc side {CLK 1}
    ::isotau::measure::async_levels $dffr $arc fall
} -returnCodes error -result {arc RESET_B->Q fall: side state sets no level for D}
test async-levels-4 {a side state that leaves the clock unset fails} -body {
    ::isotau::measure::async_levels $dffr [clear_arc {{D 0} {D 1}}] fall
} -returnCodes error -result {arc RESET_B->Q fall: side state sets no level for CLK}
test async-levels-5 {a store assignment that misses the related pin fails} -body {
    set ctx $dffr
    dict set ctx arcs store 1 {D 1}
    ::isotau::measure::async_levels $ctx [clear_arc $four] fall
} -returnCodes error -result {arc RESET_B->Q fall: store assignment sets no level for RESET_B}
test async-levels-6 {a related pin stored at the level of its edge fails} -body {
    set ctx $dffr
    dict set ctx arcs store 1 {D 1 RESET_B 0}
    ::isotau::measure::async_levels $ctx [clear_arc $four] fall
} -returnCodes error -result {arc RESET_B->Q fall: RESET_B already stands at the level of its edge while the state is written}
test async-levels-7 {a side state with no case fails} -body {
    set arc [clear_arc $four]
    dict set arc side {CLK 1 D 2}
    ::isotau::measure::async_levels $dffr $arc fall
} -returnCodes error -result {arc RESET_B->Q: no case of side state {CLK 1 D 2}}

# SIDE SCREEN THROUGH A STUB RUNNER
# The stub stands in for delay_points. Each side state has a delay and a
# transition shape in ns of slew (ns) and load (pF); every deck is logged
# by its folder below the analysis folder with its point count.
set slews {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5}
set loads {0.0005 0.00160702 0.00516502 0.0166006 0.0533548 0.171484 0.551157}
namespace eval screen_test {
    variable shapes {}
    variable log {}
    variable garbled {}

    proc base {x y} {
        expr {0.3 + 0.4 * $x + 5.0 * $y}
    }
    proc slope {x y} {
        expr {0.05 + 0.02 * $x + 4.0 * $y}
    }
    # each shape: delay offset script and transition offset script of x, y
    proc shape {name x y} {
        switch -- $name {
            slow    { list [expr {[base $x $y] + 0.02}] [slope $x $y] }
            fast    { list [base $x $y] [slope $x $y] }
            crossed { list [expr {[base $x $y] + 0.03 - 0.01 * $x}] [expr {[slope $x $y] + 0.01}] }
            hump    { list [expr {[base $x $y] + 0.02 + 0.01 * (-0.03 + $x - 3.0 * $y)}] [slope $x $y] }
            curved  { list [expr {[base $x $y] + 0.02 + 0.3 * $x * $x}] [slope $x $y] }
            below   { list [expr {[base $x $y] + 0.3 * $x * $x}] [slope $x $y] }
            steep   { list [expr {[base $x $y] + 0.3 - 2.0 * $x}] [slope $x $y] }
        }
    }

    proc runner {ctx arc edge slews loads windows folder} {
        variable shapes
        variable log
        variable garbled
        set side [dict get $arc side]
        lappend log [list [string range $folder [string length /runs/delay_RESET_B_Q_fall/] end] [llength $slews]]
        set delays {}
        set transitions {}
        foreach slew $slews load $loads {
            lassign [shape [dict get $shapes $side] [expr {$slew / 1e-9}] [expr {$load / 1e-12}]] delay transition
            lappend delays [expr {$delay * 1e-9}]
            lappend transitions [expr {$transition * 1e-9}]
        }
        if {[file tail $folder] eq $garbled} {
            lset delays 0 x
        }
        list $delays $transitions
    }

    proc run {given {sides ""} {bad ""}} {
        variable shapes $given
        variable log {}
        variable garbled $bad
        if {$sides eq ""} {
            set sides [dict keys $given]
        }
        set saved $::isotau::measure::delay_runner
        set ::isotau::measure::delay_runner ::screen_test::runner
        try {
            ::isotau::measure::delay_sides $::dffr [clear_arc $sides] fall $::slews $::loads /runs/delay_RESET_B_Q_fall
        } finally {
            set ::isotau::measure::delay_runner $saved
        }
    }

    proc at {result name i j} {
        format %.6f [dict get $result points $name [list $i $j]]
    }
    proc expected {name shape i j} {
        set x [lindex [::isotau::measure::midpoints $::slews] $i]
        set y [lindex [::isotau::measure::midpoints $::loads] $j]
        format %.6f [lindex [shape $shape $x $y] [expr {$name eq "delay" ? 0 : 1}]]
    }
    proc folders {} {
        variable log
        lmap entry $log {lindex $entry 0}
    }
}

test screen-1 {the slower of two unequal states is written, whichever it is} -body {
    set one [screen_test::run {{CLK 0 D 0} slow {CLK 1 D 0} fast}]
    set two [screen_test::run {{CLK 0 D 0} fast {CLK 1 D 0} slow}]
    list [dict get $one sides chosen] [dict get $one sides full] [screen_test::at $one delay 6 6] \
        [dict get $two sides chosen] [dict get $two sides full] [screen_test::at $two delay 6 6] \
        [screen_test::expected delay slow 6 6]
} -result {{CLK 0 D 0} {{CLK 0 D 0}} 0.451993 {CLK 1 D 0} {{CLK 1 D 0}} 0.451993 0.451993}
test screen-2 {screen values, lead and third point are reported in library units} -body {
    set result [screen_test::run {{CLK 0 D 0} slow {CLK 1 D 0} fast}]
    set report [dict get $result sides]
    list [lmap value [dict get $report screen {CLK 1 D 0}] {format %.6f $value}] \
        [format %.6f [dict get $report leads {CLK 1 D 0}]] \
        [lmap {side value} [dict get $report confirm] {list $side [format %.6f $value]}]
} -result {{0.306500 3.655785} 0.020000 {{{CLK 1 D 0} 0.431993}}}
test screen-3 {each corner and the third point run as one-point decks in folders of their own, transients counted} -body {
    set result [screen_test::run {{CLK 0 D 0} slow {CLK 1 D 0} fast}]
    list $screen_test::log [dict get $result transients]
} -result {{{side_CLK0_D0_low 1} {side_CLK0_D0_high 1} {side_CLK1_D0_low 1} {side_CLK1_D0_high 1} {side_CLK0_D0_full/probe 2} {side_CLK0_D0_full/dense 85} {side_CLK1_D0_third 1}} {side_CLK0_D0_low 1 side_CLK0_D0_high 1 side_CLK1_D0_low 1 side_CLK1_D0_high 1 side_CLK0_D0_full/probe 2 side_CLK0_D0_full/dense 85 side_CLK0_D0_full/edges 0 side_CLK0_D0_full/added 0 side_CLK1_D0_third 1}}
test screen-4 {corners that disagree run both states in full, the larger delay written at each point} -body {
    set result [screen_test::run {{CLK 0 D 0} slow {CLK 1 D 0} crossed}]
    list [dict get $result sides chosen] [dict get $result sides full] \
        [expr {[screen_test::at $result delay 0 0] eq [screen_test::expected delay crossed 0 0]}] \
        [expr {[screen_test::at $result delay 12 12] eq [screen_test::expected delay slow 12 12]}]
} -result {{CLK 1 D 0} {{CLK 1 D 0} {CLK 0 D 0}} 1 1}
test screen-5 {the larger delay and the larger transition are taken point by point, each on its own} -body {
    set result [screen_test::run {{CLK 0 D 0} slow {CLK 1 D 0} crossed}]
    list [expr {[screen_test::at $result delay 12 12] eq [screen_test::expected delay slow 12 12]}] \
        [expr {[screen_test::at $result transition 12 12] eq [screen_test::expected transition crossed 12 12]}] \
        [expr {[screen_test::at $result transition 0 0] eq [screen_test::expected transition crossed 0 0]}] \
        [expr {[screen_test::at $result delay 0 0] > [screen_test::expected delay slow 0 0]}]
} -result {1 1 1 1}
test screen-6 {a state below at both corners and above at the third point runs in full} -body {
    set result [screen_test::run {{CLK 0 D 0} slow {CLK 1 D 0} hump}]
    set report [dict get $result sides]
    list [dict get $report chosen] [dict keys [dict get $report confirm]] [dict get $report full] \
        [expr {[screen_test::at $result delay 6 6] eq [screen_test::expected delay hump 6 6]}] \
        [expr {[screen_test::at $result delay 0 0] eq [screen_test::expected delay slow 0 0]}] \
        [lrange [screen_test::folders] end-2 end]
} -result {{CLK 0 D 0} {{CLK 1 D 0}} {{CLK 0 D 0} {CLK 1 D 0}} 1 1 {side_CLK1_D0_third side_CLK1_D0_full/probe side_CLK1_D0_full/dense}}
test screen-7 {a later state runs at exactly the points of the first full table, deck by deck} -body {
    set result [screen_test::run {{CLK 0 D 0} curved {CLK 1 D 0} below {CLK 1 D 1} crossed}]
    set full [lsearch -all -inline -glob $screen_test::log *_full/*]
    list [dict get $result sides full] $full [dict size [dict get $result points delay]]
} -result {{{CLK 0 D 0} {CLK 1 D 1}} {{side_CLK0_D0_full/probe 2} {side_CLK0_D0_full/dense 85} {side_CLK0_D0_full/edges 28} {side_CLK0_D0_full/added 21} {side_CLK1_D1_full/probe 2} {side_CLK1_D1_full/dense 85} {side_CLK1_D1_full/edges 28} {side_CLK1_D1_full/added 21}} 134}
test screen-8 {the stored tables are the written grid of the merged points, as assemble checks} -body {
    set result [screen_test::run {{CLK 0 D 0} slow {CLK 1 D 0} crossed}]
    set file [makeFile {} delay_sides_result.tcl]
    ::isotau::measure::write_result $file $result
    lassign [::isotau::measure::edge_tables [::isotau::measure::read_result $file]] delay transition
    list [llength [dict get $delay index_1]] [llength [dict get $transition index_2]] \
        [format %.6f [lindex [dict get $delay values] 0 0]] [screen_test::expected delay crossed 0 0]
} -cleanup {
    removeFile delay_sides_result.tcl
} -result {7 7 0.336400 0.336400}
test screen-11 {points that only the merged table needs are run in every state run in full, and the merge stays consistent} -body {
    set result [screen_test::run {{CLK 0 D 0} slow {CLK 1 D 0} steep}]
    set file [makeFile {} delay_sides_result.tcl]
    ::isotau::measure::write_result $file $result
    lassign [::isotau::measure::edge_tables [::isotau::measure::read_result $file]] delay transition
    set merged [lsearch -all -inline -glob $screen_test::log *merged*]
    set wrong {}
    foreach position [concat {*}[lmap deck [dict keys [dict get $result decks]] {
        if {![string match merged* $deck]} continue
        dict get $result decks $deck
    }]] {
        lassign $position i j
        set larger [expr {max([screen_test::expected delay slow $i $j], [screen_test::expected delay steep $i $j])}]
        if {[screen_test::at $result delay $i $j] != $larger} {
            lappend wrong $position
        }
    }
    list [lmap entry $merged {lindex $entry 0}] [expr {[llength [dict get $delay index_1]] > 7}] $wrong
} -cleanup {
    removeFile delay_sides_result.tcl
} -result {{side_CLK0_D0_full/merged1 side_CLK1_D0_full/merged1 side_CLK0_D0_full/merged2 side_CLK1_D0_full/merged2} 1 {}}
test screen-9 {a screen value that is no number fails, naming the state and corner} -body {
    screen_test::run {{CLK 0 D 0} slow {CLK 1 D 0} fast} {} side_CLK1_D0_low
} -returnCodes error -result {side state {CLK 1 D 0} at the low corner gave 'x', not a number}
test screen-10 {a third point that is no number fails} -body {
    screen_test::run {{CLK 0 D 0} slow {CLK 1 D 0} fast} {} side_CLK1_D0_third
} -returnCodes error -result {side state {CLK 1 D 0} at the third point gave 'x', not a number}

# NAMES AND LIBERTY
test clear-name-1 {the analysis of a clear arc names RESET_B and Q} -body {
    ::isotau::measure::analysis_parts [dict get $dffr arcs] delay_RESET_B_Q_fall
} -result {delay RESET_B Q fall}
test clear-liberty-1 {a clear group with its fall tables alone is written and reads back} -body {
    set channel [open [file join $root tests cases dfxtp_results.tcl] r]
    set results [read $channel]
    close $channel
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
    set table {index_1 {0.01 0.1 1.0} index_2 {0.001 0.01 0.1} values {{0.27 0.28 0.39} {0.29 0.30 0.41} {0.57 0.58 0.69}}}
    dict lappend results timing [dict create pin Q related_pin RESET_B timing_type clear timing_sense positive_unate \
        tables [dict create cell_fall $table fall_transition [dict replace $table values {{0.05 0.06 0.12} {0.05 0.06 0.12} {0.08 0.09 0.15}}]]]
    dict set results pins RESET_B [dict get $results pins D]
    set path [::isotau::liberty::write_cell $results $header [file join [temporaryDirectory] delay_sides_clear.lib]]
    set found {}
    foreach entry [::isotau::liberty::tables $path sky130_fd_sc_hd__dfxtp_1] {
        if {[dict get $entry related_pin] eq "RESET_B"} {
            lappend found [dict get $entry timing_type] [dict get $entry timing_sense] [dict keys [dict get $entry tables]] \
                [dict get $entry tables cell_fall values]
        }
    }
    return $found
} -cleanup {
    file delete [file join [temporaryDirectory] delay_sides_clear.lib]
} -result {clear positive_unate {cell_fall fall_transition} {{0.27 0.28 0.39} {0.29 0.3 0.41} {0.57 0.58 0.69}}}

cleanupTests
