package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require isotau::measure

# CELLS
set sync_dff_arcs {
    cell dff kind flip_flop
    rails {VGND primary_ground VNB pwell VPB nwell VPWR primary_power}
    pins {CLK {direction input role clock pg {VPWR VGND}} D {direction input role data pg {VPWR VGND}}
          Q {direction output function IQ pg {VPWR VGND}}}
    group {type ff names {IQ IQ_N} clocked_on CLK next_state D}
    store {0 {D 0} 1 {D 1}}
    clock {pin CLK active rise}
    storage {kind flip_flop clock CLK state_codes {0 {n_slave 0 n_other 1} 1 {n_slave 1 n_other 0}}}
    arcs {}
}
set sync_edff_arcs {
    cell edff kind flip_flop
    rails {VGND primary_ground VNB pwell VPB nwell VPWR primary_power}
    pins {CLK {direction input role clock pg {VPWR VGND}} D {direction input role data pg {VPWR VGND}}
          DE {direction input role data_enable pg {VPWR VGND}} Q {direction output function IQ pg {VPWR VGND}}}
    group {type ff names {IQ IQ_N} clocked_on CLK next_state "(D&DE) | (IQ&!DE)"}
    store {0 {D 0 DE 1} 1 {D 1 DE 1}}
    clock {pin CLK active rise}
    storage {kind flip_flop clock CLK state_codes {0 {n_slave 0 n_other 1} 1 {n_slave 1 n_other 0}}}
    arcs {}
}

proc sync_context {arcs ports} {
    dict create cell [dict get $arcs cell] corner tt vdd 1.8 netlist /none.spice \
        ports $ports models "* models" arcs $arcs \
        time 1e-9 capacitance 1e-12 power 1e-9 span 0.6 reltol 1e-4 step 2e-12 \
        v_in_rise 0.9 v_in_fall 0.9 v_out_rise 0.9 v_out_fall 0.9 \
        init_ramp [expr {0.01e-9 / 0.6}]
}
set sync_dff [sync_context $sync_dff_arcs {CLK D VGND VNB VPB VPWR Q}]
set sync_edff [sync_context $sync_edff_arcs {CLK D DE VGND VNB VPB VPWR Q}]
set sync_setup {pin D related_pin CLK timing_type setup_rising sides {{}}}
set sync_edff_setup {pin D related_pin CLK timing_type setup_rising sides {{DE 1}}}

# The same flip-flop with Q_N as a second output
set sync_dff_qn $sync_dff
dict set sync_dff_qn arcs pins Q_N {direction output function IQ_N pg {VPWR VGND}}
dict set sync_dff_qn ports {CLK D VGND VNB VPB VPWR Q Q_N}

# HELPERS
proc sync_agrees {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value, expected $expected"
}

proc sync_ps {values} {
    lmap value $values {format %.5f [expr {$value * 1e12}]}
}

# Times at which the piecewise linear POINTS cross LEVEL, in either direction
proc sync_crossings {points level} {
    set found {}
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {($v0 - $level) * ($v1 - $level) < 0} {
            lappend found [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
        }
    }
    return $found
}

# Value of the control line 'let NAME = VALUE' in deck TEXT
proc sync_value {text name} {
    set pattern "^let [string map {\[ \\\[ \] \\\]} $name] = (\\S+)$"
    if {![regexp -line $pattern $text -> value]} {
        error "deck has no line let $name"
    }
    return $value
}

# Elements FIRST to LAST of vector NAME in deck TEXT
proc sync_elements {text name first last} {
    set found {}
    for {set index $first} {$index <= $last} {incr index} {
        lappend found [sync_value $text $name\[$index\]]
    }
    return $found
}

proc sync_printed {value} {
    format %.15e $value
}

# TIMELINE
# As in tests/meta.test: 50 ps ramps, nominal 300 ps, far end 409.38268 ps,
# cross at 1309.38268 ps and a 4.8 ns decision time.
set sync_periods {1.2e-9 1.35e-9}
set sync_times [::isotau::measure::meta_timeline $sync_dff 300e-12 {}]

proc sync_deck {{ctx {}} {direction rise} {load 1.7e-15} {periods {}} {arc {}}} {
    if {$ctx eq ""} {
        set ctx $::sync_dff
    }
    if {$periods eq ""} {
        set periods $::sync_periods
    }
    if {$arc eq ""} {
        set arc $::sync_setup
    }
    set times [::isotau::measure::meta_timeline $ctx 300e-12 {}]
    ::isotau::measure::sync_deck $ctx $arc $direction $times $load $periods
}

# DECK
test sync-deck-1 {no placeholder left over} -body {
    regexp -all {@[A-Za-z_][A-Za-z0-9_]*@} [sync_deck]
} -result 0
test sync-deck-2 {both instances with their nodes} -body {
    set text [sync_deck]
    list [regexp -all -line {^x} $text] \
        [regexp -line {^xfirst clk d vgnd vnb vpb vpwr first_q dff$} $text] \
        [regexp -line {^xsecond clk first_q vgnd vnb vpb vpwr q dff$} $text] \
        [regexp -all -line {^vin_} $text]
} -result {2 1 1 2}
test sync-deck-3 {a load on every second-flop output and none on the first} -body {
    set text [sync_deck $sync_dff_qn]
    list [regexp -line {^xfirst clk d vgnd vnb vpb vpwr first_q first_q_n dff$} $text] \
        [regexp -line {^xsecond clk first_q vgnd vnb vpb vpwr q q_n dff$} $text] \
        [regexp -all -line {^cload_} $text] [regexp -line {^cload_q q 0 1.7e-15$} $text] \
        [regexp -line {^cload_q_n q_n 0 1.7e-15$} $text] [regexp -all {cload\S* first_} $text]
} -result {1 1 2 1 1 0}
test sync-deck-4 {the load given and no other} -body {
    set lines [regexp -all -inline -line {^cload_.*$} [sync_deck $sync_dff rise 2.25e-15]]
    list [llength $lines] [lrange [lindex $lines 0] 0 2] [expr {[lindex $lines 0 3] == 2.25e-15}]
} -result {1 {cload_q q 0} 1}
test sync-deck-5 {side input on one shared net held at the arc's side level} -body {
    set text [sync_deck $sync_edff rise 1.7e-15 {} $sync_edff_setup]
    list [regexp -line {^xfirst clk d de vgnd vnb vpb vpwr first_q edff$} $text] \
        [regexp -line {^xsecond clk first_q de vgnd vnb vpb vpwr q edff$} $text] \
        [regexp -all -line {^vin_de } $text] [regexp -all -line {^  alter @vin_de\[pwl\] = side0$} $text] \
        [regexp -line {^  let side0\[1\] = 1.8$} $text] [regexp -line {^  let side0\[3\] = 1.8$} $text]
} -result {1 1 1 1 1 1}
test sync-deck-6 {first bracket, later span, halvings, floor and period count} -body {
    set text [sync_deck]
    list [expr {[sync_value $text high] == [dict get $sync_times far]}] \
        [expr {[sync_value $text low] == [dict get $sync_times near]}] \
        [expr {[sync_value $text span] == 1e-12}] [expr {[sync_value $text cross] == [dict get $sync_times cross]}] \
        [regexp -line {^while p < 2$} $text] [regexp -all -line {^  while n < 60$} $text] \
        [regexp -all -line {^    if width < 1e-22$} $text]
} -result {1 1 1 1 1 2 2}
test sync-deck-7 {the balance decides on the first flop, the turn on the second} -body {
    set text [sync_deck]
    set balance [string range $text [string first "* BALANCE" $text] [string first "* TURN" $text]]
    set turn [string range $text [string first "* TURN" $text] end]
    list [regexp -all {v\(first_q\)\[length} $balance] [regexp -all {final = v\(q\)} $balance] \
        [regexp -all {final = v\(q\)\[length} $turn] [regexp -all {final = v\(first_q\)} $turn] \
        [regexp -all -line {^  meas tran held find v\(q\) at=second_start$} $turn]
} -result {3 0 3 0 2}
test sync-deck-7a {every bracket end reads both flops before the measured edge} -body {
    set text [sync_deck]
    list [regexp -all -line {^ *meas tran before find v\(first_q\) at=clock_start$} $text] \
        [regexp -all -line {^ *meas tran second_before find v\(q\) at=clock_start$} $text] \
        [regexp -all -line {^ *print offset final before second_before( held)?$} $text]
} -result {6 6 6}
test sync-deck-8 {falling data keeps the offsets whose output ends low} -body {
    set rise [sync_deck]
    set fall [sync_deck $sync_dff fall]
    list [regexp -all {if 1 \* \(final - 0.90*2\) > 0} $rise] [regexp -all {if -1 \* \(final - 0.90*2\) > 0} $fall] \
        [regexp -line {^let data\[9\] = 0$} $fall] [regexp -line {^let data\[9\] = 1.8$} $rise]
} -result {2 2 1 1}
test sync-deck-9 {both slaves start in the old state} -body {
    list [regexp -all -line {^\.ic } [sync_deck]] \
        [regexp -line {^\.ic v\(xfirst.n_slave\)=0 v\(xfirst.n_other\)=1.8 v\(xsecond.n_slave\)=0 v\(xsecond.n_other\)=1.8$} [sync_deck]] \
        [regexp -line {^\.ic v\(xfirst.n_slave\)=1.8 v\(xfirst.n_other\)=0 v\(xsecond.n_slave\)=1.8 v\(xsecond.n_other\)=0$} [sync_deck $sync_dff fall]]
} -result {1 1 1}
test sync-deck-10 {a cell without slave codes fails} -body {
    set ctx $sync_dff
    dict unset ctx arcs storage state_codes
    sync_deck $ctx
} -returnCodes error -result {dff: the arc file gives no slave code for each stored state, so the synchronizer cannot start in the old state}
test sync-deck-11 {hold arc is refused} -body {
    sync_deck $sync_dff rise 1.7e-15 {} {pin D related_pin CLK timing_type hold_rising sides {{}}}
} -returnCodes error -result {arc CLK->D hold_rising is not the setup arc that metastability is written to}

# CLOCK VECTORS
# Writing edge 50 to 100 ps, back 750 to 800 ps, measured edge crossing at
# 1309.38268 ps. The back edge crosses at cross + T/2 (1909.38268 ps at
# 1.2 ns, 1984.38268 ps at 1.35 ns) and the second edge at cross + T
# (2509.38268 and 2659.38268 ps). A run ends the 4.8 ns decision time after
# the second edge: 7309.38268 and 7459.38268 ps.
test sync-clock-1 {balance clock of 1.2 ns point by point} -body {
    set points [::isotau::measure::sync_clock $sync_dff $sync_times rise 1.2e-9 0]
    list [sync_ps [lmap {t v} $points {set t}]] [lmap {t v} $points {set v}]
} -result {{0.00000 50.00000 100.00000 750.00000 800.00000 1284.38268 1334.38268 1884.38268 1934.38268} {0 0 1.8 1.8 0 0 1.8 1.8 0}}
test sync-clock-2 {turn clock of 1.2 ns point by point} -body {
    set points [::isotau::measure::sync_clock $sync_dff $sync_times rise 1.2e-9 1]
    list [sync_ps [lmap {t v} $points {set t}]] [lmap {t v} $points {set v}]
} -result {{0.00000 50.00000 100.00000 750.00000 800.00000 1284.38268 1334.38268 1884.38268 1934.38268 2484.38268 2534.38268} {0 0 1.8 1.8 0 0 1.8 1.8 0 0 1.8}}
test sync-clock-3 {deck vectors cross at cross + T/2 and cross + T in each period} -body {
    set text [sync_deck]
    list [sync_value $text balance_clocks] [sync_value $text turn_clocks] \
        [sync_ps [sync_crossings [sync_elements $text balance_clocks 0 17] 0.9]] \
        [sync_ps [sync_crossings [sync_elements $text balance_clocks 18 35] 0.9]] \
        [sync_ps [sync_crossings [sync_elements $text turn_clocks 0 21] 0.9]] \
        [sync_ps [sync_crossings [sync_elements $text turn_clocks 22 43] 0.9]]
} -result {vector(36) vector(44) {75.00000 775.00000 1309.38268 1909.38268} {75.00000 775.00000 1309.38268 1984.38268} {75.00000 775.00000 1309.38268 1909.38268 2509.38268} {75.00000 775.00000 1309.38268 1984.38268 2659.38268}}
test sync-clock-4 {balance clocks end idle, turn clocks end active} -body {
    set text [sync_deck]
    list [sync_value $text balance_clocks\[17\]] [sync_value $text balance_clocks\[35\]] \
        [sync_value $text turn_clocks\[21\]] [sync_value $text turn_clocks\[43\]]
} -result {0 0 1.8 1.8}
test sync-clock-5 {periods and stop times} -body {
    set text [sync_deck]
    list [sync_value $text periods] [sync_value $text periods\[0\]] [sync_value $text periods\[1\]] \
        [sync_ps [sync_elements $text stops 0 1]]
} -result {vector(2) 1.2e-09 1.3500000000000001e-09 {7309.38268 7459.38268}}
test sync-clock-6 {each period takes its own slice, and the second edge starts at clock[18]} -body {
    set text [sync_deck]
    list [regexp -line {^  let clock = balance_clocks\[18 \* p, 18 \* p \+ 17\]$} $text] \
        [regexp -line {^  let clock = turn_clocks\[22 \* p, 22 \* p \+ 21\]$} $text] \
        [regexp -line {^let clock = balance_clocks\[0, 17\]$} $text] \
        [regexp -line {^  let second_start = clock\[18\]$} $text] \
        [sync_ps [list [sync_value $text turn_clocks\[18\]] [sync_value $text turn_clocks\[40\]]]]
} -result {1 1 1 1 {2484.38268 2634.38268}}
test sync-clock-7 {one period in the deck is written twice so that it can be indexed} -body {
    set text [sync_deck $sync_dff rise 1.7e-15 1.2e-9]
    list [sync_value $text periods] [regexp -line {^while p < 1$} $text] [sync_value $text balance_clocks]
} -result {vector(2) 1 vector(18)}
# A threshold of 0.72 V sits 40% into a rising ramp and 60% into a falling
# one, so a back edge placed with the rising fraction would cross 10 ps late.
test sync-clock-8 {unequal crossing fractions of the active and back edges} -body {
    set ctx $sync_dff
    dict set ctx v_in_rise 0.72
    dict set ctx v_in_fall 0.72
    set times [::isotau::measure::meta_timeline $ctx 300e-12 {}]
    sync_ps [lrange [sync_crossings [::isotau::measure::sync_clock $ctx $times rise 1.2e-9 1] 0.72] end-2 end]
} -result {1309.38268 1909.38268 2509.38268}
test sync-clock-9 {falling active edge idles high} -body {
    set points [::isotau::measure::sync_clock $sync_dff $sync_times fall 1.2e-9 1]
    list [lmap {t v} $points {set v}] [sync_ps [lrange [sync_crossings $points 0.9] 2 end]]
} -result {{1.8 1.8 0 0 1.8 1.8 0 0 1.8 1.8 0} {1309.38268 1909.38268 2509.38268}}
# The measured edge ends 25 ps after the cross and the back edge starts
# 25 ps before cross + T/2, so the period must exceed 100 ps.
test sync-clock-10 {period just under twice the two half ramps fails} -body {
    ::isotau::measure::sync_clock $sync_dff $sync_times rise 99e-12 1
} -returnCodes error -result {clock period 99e-12 s is too short for clock ramps of 5e-11 s}
test sync-clock-11 {period just past it passes} -body {
    sync_ps [lrange [sync_crossings [::isotau::measure::sync_clock $sync_dff $sync_times rise 101e-12 1] 0.9] end-1 end]
} -result {1359.88268 1410.38268}

# PERIODS
test sync-periods-1 {rising periods pass} -body {
    ::isotau::measure::sync_periods {1.2e-9 1.35e-9}
} -result {}
test sync-periods-2 {the same periods falling fail} -body {
    ::isotau::measure::sync_periods {1.35e-9 1.2e-9}
} -returnCodes error -result {clock periods {1.35e-9 1.2e-9} do not rise}
test sync-periods-3 {a period given twice fails} -body {
    ::isotau::measure::sync_periods {1.2e-9 1.35e-9 1.35e-9}
} -returnCodes error -result {clock periods {1.2e-9 1.35e-9 1.35e-9} do not rise}
test sync-periods-4 {no period fails} -body {
    ::isotau::measure::sync_periods {}
} -returnCodes error -result {no clock periods given}
test sync-periods-5 {garbled period fails} -body {
    ::isotau::measure::sync_periods {1.2e-9 1.35e-9x}
} -returnCodes error -result {clock period '1.35e-9x' is not a positive number}
test sync-periods-6 {zero period fails} -body {
    ::isotau::measure::sync_periods {0 1.2e-9}
} -returnCodes error -result {clock period '0' is not a positive number}
test sync-periods-7 {periods out of order fail in the deck as well} -body {
    sync_deck $sync_dff rise 1.7e-15 {1.35e-9 1.2e-9}
} -returnCodes error -result {clock periods {1.35e-9 1.2e-9} do not rise}

# CELLS THAT ARE NOT BUILT
set sync_latch $sync_dff
dict set sync_latch cell dlx
dict set sync_latch arcs group {type latch names {IQ IQ_N} enable !CLK data_in D}
dict set sync_latch arcs clock {pin CLK active rise opens fall}
set sync_inverted $sync_edff
dict set sync_inverted arcs pins Q function IQ_N
test sync-cell-1 {a latch is refused naming the cell} -body {
    sync_deck $sync_latch
} -returnCodes error -result {dlx: a synchronizer of a latch group is not built yet}
test sync-cell-2 {an inverted stored output is refused naming the cell} -body {
    sync_deck $sync_inverted rise 1.7e-15 {} $sync_edff_setup
} -returnCodes error -result {edff: a synchronizer on the inverted stored output Q is not built yet}
test sync-cell-3 {a stored output found among two outputs, inverted first} -body {
    set ctx $sync_dff_qn
    dict set ctx arcs pins {CLK {direction input role clock pg {VPWR VGND}} D {direction input role data pg {VPWR VGND}}
        Q_N {direction output function IQ_N pg {VPWR VGND}} Q {direction output function IQ pg {VPWR VGND}}}
    ::isotau::measure::sync_output $ctx
} -returnCodes error -result {dff: a synchronizer on the inverted stored output Q_N is not built yet}
test sync-cell-4 {a statetable group is refused} -body {
    set ctx $sync_dff
    dict set ctx arcs group type statetable
    ::isotau::measure::sync_output $ctx
} -returnCodes error -result {dff: a synchronizer of a statetable group is not built yet}

# RESULT RECORDS
# A good run at 1.2 and 1.35 ns. Balance points at 1 ps and 1.3 ps, turn
# points 2.5e-17 s later and 6.6e-19 s earlier, every bracket 0.8e-22 s wide.
# The first balance takes 43 halvings, every later bisection 35.
proc sync_bracket {middle} {
    list [sync_printed [expr {$middle - 0.4e-22}]] [sync_printed [expr {$middle + 0.4e-22}]]
}

proc sync_middle {bracket} {
    expr {([lindex $bracket 0] + [lindex $bracket 1]) / 2.0}
}

proc sync_end_record {key offset final before {held ""}} {
    set values [dict create offset [sync_printed $offset] final [sync_printed $final] before [sync_printed $before] \
        second_before [sync_printed $before]]
    if {$held ne ""} {
        dict set values held [sync_printed $held]
    }
    dict create key $key values $values
}

proc sync_bisection_record {key period bracket n} {
    dict create key $key values [dict create period [sync_printed $period] low [lindex $bracket 0] \
        high [lindex $bracket 1] n [sync_printed $n]]
}

proc sync_records {expected {balances {1e-12 1.3e-12}} {windows {2.5e-17 -6.6e-19}}} {
    if {$expected} {
        lassign {1.799 0.001} new old
    } else {
        lassign {0.001 1.799} new old
    }
    set far [dict get $::sync_times far]
    set records [list [sync_end_record {end far} $far $new $old] [sync_end_record {end near} -$far $old $old]]
    set previous ""
    set index 0
    foreach period $::sync_periods balance $balances window $windows {
        if {$previous ne ""} {
            lappend records [sync_end_record "balance $index capture" [expr {$previous + 1e-12}] $new $old] \
                [sync_end_record "balance $index keep" [expr {$previous - 1e-12}] $old $old]
        }
        set bracket [sync_bracket $balance]
        set middle [sync_middle $bracket]
        lappend records [sync_bisection_record "balance $index" $period $bracket [expr {$index == 0 ? 43 : 35}]] \
            [sync_end_record "turn $index capture" [expr {$middle + 1e-12}] $new $old $old] \
            [sync_end_record "turn $index keep" [expr {$middle - 1e-12}] $old $old $old] \
            [sync_bisection_record "turn $index" $period [sync_bracket [expr {$balance + $window}]] 35]
        set previous $middle
        incr index
    }
    return $records
}

proc sync_altered {records key name value} {
    lmap record $records {
        if {[dict get $record key] eq $key} {
            dict set record values $name $value
        }
        set record
    }
}

proc sync_without {records key} {
    lmap record $records {
        if {[dict get $record key] eq $key} {
            continue
        }
        set record
    }
}

proc sync_replay {records {direction rise}} {
    set levels [::isotau::measure::constraint_levels $::sync_dff $::sync_setup $direction]
    ::isotau::measure::sync_replay $::sync_dff $levels $::sync_times $::sync_periods $records run
}
set sync_rise [sync_records 1]
set sync_fall [sync_records 0]

# NGSPICE STAND-IN
# meta_sync hands its deck to ::isotau::ngspice::run. The stand-in keeps the
# deck and answers with RECORDS after checking them against -expect. Every
# suite shares one interpreter, so the real proc is put back after each use.
proc sync_stand_in {records script} {
    set ::sync_stand_in_records $records
    set ::sync_stand_in_deck ""
    rename ::isotau::ngspice::run ::isotau::ngspice::run_kept
    proc ::isotau::ngspice::run {folder text args} {
        set ::sync_stand_in_deck $text
        set expect {}
        if {[dict exists $args -expect]} {
            set expect [dict get $args -expect]
        }
        check_expect $folder $::sync_stand_in_records $expect
        return $::sync_stand_in_records
    }
    try {
        uplevel 1 $script
    } finally {
        rename ::isotau::ngspice::run {}
        rename ::isotau::ngspice::run_kept ::isotau::ngspice::run
    }
}

proc sync_run {records {direction rise} {ctx {}} {periods {}}} {
    if {$ctx eq ""} {
        set ctx $::sync_dff
    }
    if {$periods eq ""} {
        set periods $::sync_periods
    }
    sync_stand_in $records [list ::isotau::measure::meta_sync $ctx $::sync_setup $direction 300e-12 \
        1.7e-15 $periods run]
}

# GOOD RUNS
# Transients: both first ends, 43 + 35 halvings and two turn ends at 1.2 ns,
# two balance ends, 35 + 35 halvings and two turn ends at 1.35 ns: 156.
test sync-run-1 {rows give the window turn - balance at each period} -body {
    set rows [dict get [sync_run $sync_rise] rows]
    set first [lindex $rows 0]
    set second [lindex $rows 1]
    list [llength $rows] [dict get $first period] [sync_agrees [dict get $first window] 2.5e-17 1e-6] \
        [sync_agrees [dict get $first magnitude] 2.5e-17 1e-6] [dict get $first halvings] \
        [dict get $second period] [sync_agrees [dict get $second window] -6.6e-19 1e-6] \
        [sync_agrees [dict get $second magnitude] 6.6e-19 1e-6] [dict get $second halvings]
} -result {2 1.2e-9 ok ok {43 35} 1.35e-9 ok ok {35 35}}
test sync-run-2 {rows keep both brackets as printed} -body {
    set row [lindex [dict get [sync_run $sync_rise] rows] 1]
    list [expr {[dict get $row balance] eq [sync_bracket 1.3e-12]}] \
        [expr {[dict get $row turn] eq [sync_bracket [expr {1.3e-12 - 6.6e-19}]]}]
} -result {1 1}
test sync-run-3 {run settings and the transient count} -body {
    set found [sync_run $sync_rise]
    list [dict get $found direction] [dict get $found periods] [dict get $found load] [dict get $found step] \
        [dict get $found reltol] [sync_ps [dict get $found decision]] [dict get $found transients] \
        [lsort [dict keys $found]]
} -result {rise {1.2e-9 1.35e-9} 1.7e-15 2e-12 1e-4 4800.00000 156 {decision direction load periods reltol rows step transients}}
test sync-run-4 {the deck handed to ngspice and the keys it must print} -body {
    sync_run $sync_rise
    list [regexp -all {@[A-Za-z_][A-Za-z0-9_]*@} $sync_stand_in_deck] \
        [regexp -line {^\* isotau synchronizer: dff CLK->D setup_rising rise at tt$} $sync_stand_in_deck] \
        [::isotau::measure::sync_keys $sync_periods]
} -result {0 1 {{end far} {end near} {balance 0} {turn 0 capture} {turn 0 keep} {turn 0} {balance 1 capture} {balance 1 keep} {balance 1} {turn 1 capture} {turn 1 keep} {turn 1}}}
test sync-run-5 {falling data} -body {
    set rows [dict get [sync_run $sync_fall fall] rows]
    list [llength $rows] [sync_agrees [dict get [lindex $rows 0] window] 2.5e-17 1e-6]
} -result {2 ok}
test sync-run-6 {turn ahead of the balance at both periods, then behind at both} -body {
    set ahead [sync_replay [sync_records 1 {1e-12 1.3e-12} {2.5e-17 6.6e-19}]]
    set behind [sync_replay [sync_records 1 {1e-12 1.3e-12} {-2.5e-17 -6.6e-19}]]
    lmap rows [list [dict get $ahead rows] [dict get $behind rows]] {
        lmap row $rows {format %.3g [dict get $row window]}
    }
} -result {{2.5e-17 6.6e-19} {-2.5e-17 -6.6e-19}}
test sync-run-7 {a later balance almost a whole span lower} -body {
    set rows [dict get [sync_replay [sync_records 1 {1e-12 0.0001e-12}]] rows]
    sync_agrees [sync_middle [dict get [lindex $rows 1] balance]] 1e-16 1e-6
} -result ok
test sync-run-8 {rising records replayed as falling data fail} -body {
    sync_replay $sync_rise fall
} -returnCodes error -result {run: period 0 (1.2e-9 s), the far end of the first balance run: the first flop before the measured edge is at 1.000000000000000e-03 V, not at its old level}

# MISSING AND GARBLED RECORDS
test sync-records-1 {a record missing from the run fails before the replay} -body {
    sync_run [sync_without $sync_rise {turn 1 keep}]
} -returnCodes error -result {ngspice run in run printed no RESULT turn 1 keep}
test sync-records-2 {a record missing from the replay fails} -body {
    sync_replay [sync_without $sync_rise {balance 1}]
} -returnCodes error -result {run: 0 results 'balance 1', not one}
test sync-records-3 {a record printed twice fails} -body {
    sync_replay [linsert $sync_rise 3 [lindex $sync_rise 2]]
} -returnCodes error -result {run: 2 results 'balance 0', not one}
test sync-records-4 {garbled final fails} -body {
    sync_replay [sync_altered $sync_rise {turn 1 capture} final 1.79x]
} -returnCodes error -result {run: final '1.79x' is not a number}
test sync-records-5 {garbled bracket end fails} -body {
    sync_replay [sync_altered $sync_rise {turn 0} low {}]
} -returnCodes error -result {run: low '' is not a number}
test sync-records-6 {NaN held level fails} -body {
    sync_replay [sync_altered $sync_rise {turn 0 keep} held nan]
} -returnCodes error -result {run: held 'nan' is not a number}
test sync-records-7 {a turn end without its held level fails} -body {
    set records [lmap record $sync_rise {
        if {[dict get $record key] eq {turn 1 capture}} {
            dict set record values [dict remove [dict get $record values] held]
        }
        set record
    }]
    sync_replay $records
} -returnCodes error -result {run: result has no value 'held'}

# BISECTION
# The stop width is 1e-22 s and the limit 60 halvings.
proc sync_bisected {key low high n} {
    sync_altered [sync_altered [sync_altered $::sync_rise $key low [sync_printed $low]] $key high [sync_printed $high]] \
        $key n [sync_printed $n]
}
test sync-bisect-1 {turn bracket just under the stop width after 37 halvings passes} -body {
    set middle [sync_middle [sync_bracket 1e-12]]
    set rows [dict get [sync_replay [sync_bisected {turn 0} $middle [expr {$middle + 0.9e-22}] 37]] rows]
    dict get [lindex $rows 0] halvings
} -result {43 37}
test sync-bisect-2 {turn bracket just past the stop width after 37 halvings fails} -body {
    set middle [sync_middle [sync_bracket 1e-12]]
    sync_replay [sync_bisected {turn 0} $middle [expr {$middle + 1.1e-22}] 37]
} -returnCodes error -match glob -result {run: period 0 (1.2e-9 s) turn stopped after 3.700000000000000e+01 halvings at a bracket of *e-22 s}
test sync-bisect-3 {wide balance bracket after 59 halvings fails} -body {
    sync_replay [sync_bisected {balance 1} 1.1e-12 1.5e-12 59]
} -returnCodes error -match glob -result {run: period 1 (1.35e-9 s) balance stopped after 5.9*e+01 halvings at a bracket of *e-13 s}
test sync-bisect-4 {the same bracket after all 60 halvings passes} -body {
    set rows [dict get [sync_replay [sync_bisected {balance 1} 1.299e-12 1.301e-12 60]] rows]
    dict get [lindex $rows 1] halvings
} -result {60 35}
test sync-bisect-5 {empty turn bracket fails} -body {
    sync_replay [sync_bisected {turn 1} 1.3e-12 1.3e-12 35]
} -returnCodes error -result {run: period 1 (1.35e-9 s) turn bracket 1.300000000000000e-12 to 1.300000000000000e-12 s is empty}
test sync-bisect-6 {turn bracket above its start bracket fails} -body {
    sync_replay [sync_bisected {turn 0} 2.01e-12 2.02e-12 60]
} -returnCodes error -match glob -result {run: period 0 (1.2e-9 s) turn bracket 2.01*e-12 to 2.02*e-12 s lies outside its start bracket * to 2*e-12 s}
test sync-bisect-7 {first balance below the near end fails} -body {
    set near [dict get $sync_times near]
    sync_replay [sync_bisected {balance 0} [expr {$near * 1.000001}] [expr {$near * 0.999}] 60]
} -returnCodes error -match glob -result {run: period 0 (1.2e-9 s) balance bracket -4.09*e-10 to -4.08*e-10 s lies outside its start bracket -4.09*e-10 to 4.09*e-10 s}
test sync-bisect-8 {bisection run at the wrong period fails} -body {
    sync_replay [sync_altered $sync_rise {turn 1} period [sync_printed 1.2e-9]]
} -returnCodes error -result {run: period 1 (1.35e-9 s) turn was run at a period of 1.200000000000000e-09 s, not 1.35e-9 s}

# BRACKET ENDS
# New level above 95% of 1.8 V (1.71 V), old level under 5% (0.09 V).
test sync-ends-1 {far end just short of the new level fails} -body {
    sync_replay [sync_altered $sync_rise {end far} final 1.7099]
} -returnCodes error -result {run: period 0 (1.2e-9 s), the far end of the first balance run ends at 1.7099 V, so it does not capture the new state}
test sync-ends-2 {far end just at the new level passes} -body {
    llength [dict get [sync_replay [sync_altered $sync_rise {end far} final 1.7101]] rows]
} -result 2
test sync-ends-3 {near end just past the old level fails} -body {
    sync_replay [sync_altered $sync_rise {end near} final 0.0901]
} -returnCodes error -result {run: period 0 (1.2e-9 s), the near end of the first balance run ends at 0.0901 V, so it does not keep the old state}
test sync-ends-4 {near end just inside the old level passes} -body {
    llength [dict get [sync_replay [sync_altered $sync_rise {end near} final 0.0899]] rows]
} -result 2
test sync-ends-5 {turn ends that both capture fail} -body {
    sync_replay [sync_altered $sync_rise {turn 0 keep} final 1.799]
} -returnCodes error -result {run: period 0 (1.2e-9 s), the keep end of the turn run ends at 1.799 V, so it does not keep the old state}
test sync-ends-6 {turn ends that both keep fail} -body {
    sync_replay [sync_altered $sync_rise {turn 1 capture} final 0.001]
} -returnCodes error -result {run: period 1 (1.35e-9 s), the capture end of the turn run ends at 0.001 V, so it does not capture the new state}
test sync-ends-7 {later balance ends that both capture fail} -body {
    sync_replay [sync_altered $sync_rise {balance 1 keep} final 1.71]
} -returnCodes error -result {run: period 1 (1.35e-9 s), the keep end of the balance run ends at 1.71 V, so it does not keep the old state}
test sync-ends-8 {falling data: turn ends that both keep fail} -body {
    sync_replay [sync_altered $sync_fall {turn 0 capture} final 0.0901] fall
} -returnCodes error -result {run: period 0 (1.2e-9 s), the capture end of the turn run ends at 0.0901 V, so it does not capture the new state}
test sync-ends-9 {second flop off its old level before its deciding edge fails} -body {
    sync_replay [sync_altered $sync_rise {turn 1 keep} held 0.0901]
} -returnCodes error -result {run: period 1 (1.35e-9 s), the keep end of the turn run: the second flop before its deciding edge is at 0.0901 V, not at its old level}
test sync-ends-10 {second flop just inside its old level passes} -body {
    llength [dict get [sync_replay [sync_altered $sync_rise {turn 1 keep} held 0.0899]] rows]
} -result 2
test sync-ends-11 {first flop off its old level before the measured edge fails} -body {
    sync_replay [sync_altered $sync_rise {balance 1 capture} before 0.0901]
} -returnCodes error -result {run: period 1 (1.35e-9 s), the capture end of the balance run: the first flop before the measured edge is at 0.0901 V, not at its old level}
test sync-ends-11a {second flop off its old level before the measured edge fails} -body {
    sync_replay [sync_altered $sync_rise {end near} second_before 0.0901]
} -returnCodes error -result {run: period 0 (1.2e-9 s), the near end of the first balance run: the second flop before the measured edge is at 0.0901 V, not at its old level}
test sync-ends-11b {falling data: second flop just inside its old level passes} -body {
    llength [dict get [sync_replay [sync_altered $sync_fall {turn 0 capture} second_before 1.7101] fall] rows]
} -result 2
test sync-ends-11c {falling data: second flop just past its old level fails} -body {
    sync_replay [sync_altered $sync_fall {turn 0 capture} second_before 1.7099] fall
} -returnCodes error -result {run: period 0 (1.2e-9 s), the capture end of the turn run: the second flop before the measured edge is at 1.7099 V, not at its old level}
test sync-ends-12 {turn end run off the balance it belongs to fails} -body {
    set middle [sync_middle [sync_bracket 1e-12]]
    sync_replay [sync_altered $sync_rise {turn 0 capture} offset [sync_printed [expr {$middle + 1e-12 + 2e-21}]]]
} -returnCodes error -match glob -result {run: period 0 (1.2e-9 s), the capture end of the turn run was run at an offset of 2.00000000*e-12 s, not 2*e-12 s}
test sync-ends-12a {turn end run just inside the offset tolerance passes} -body {
    set middle [sync_middle [sync_bracket 1e-12]]
    set records [sync_altered $sync_rise {turn 0 capture} offset [sync_printed [expr {$middle + 1e-12 + 0.5e-21}]]]
    llength [dict get [sync_replay $records] rows]
} -result 2
test sync-ends-13 {later balance end run off the balance before it fails} -body {
    sync_replay [sync_altered $sync_rise {balance 1 keep} offset [sync_printed -1e-12]]
} -returnCodes error -match glob -result {run: period 1 (1.35e-9 s), the keep end of the balance run was run at an offset of -1.000000000000000e-12 s, not * s}

# CELLS THROUGH THE RUN
test sync-cells-1 {a latch is refused before ngspice is asked} -body {
    set code [catch {sync_run $sync_rise rise $sync_latch} message]
    list $code $message $sync_stand_in_deck
} -result {1 {dlx: a synchronizer of a latch group is not built yet} {}}
test sync-cells-2 {an inverted stored output is refused before ngspice is asked} -body {
    set code [catch {
        sync_stand_in $sync_rise [list ::isotau::measure::meta_sync $sync_inverted $sync_edff_setup rise \
            300e-12 1.7e-15 $sync_periods run]
    } message]
    list $code $message $sync_stand_in_deck
} -result {1 {edff: a synchronizer on the inverted stored output Q is not built yet} {}}
test sync-cells-3 {falling periods are refused before ngspice is asked} -body {
    set code [catch {sync_run $sync_rise rise {} {1.35e-9 1.2e-9}} message]
    list $code $message $sync_stand_in_deck
} -result {1 {clock periods {1.35e-9 1.2e-9} do not rise} {}}

cleanupTests
