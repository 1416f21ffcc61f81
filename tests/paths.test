package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
if {[lsearch $auto_path [file join $root lib]] < 0} {
    lappend auto_path [file join $root lib]
}
package require isotau::paths

set scratch [file join [temporaryDirectory] paths]
file delete -force $scratch
file mkdir $scratch

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc row {path edge sta spice} {
    dict create path $path edge $edge sta $sta spice $spice error [isotau::paths::error_of $sta $spice]
}

# Both STA logs are build/sta/tt_025C_1v80/flop_flop.log and
# flop_latch_flop.log of isotau::paths::check, copied unchanged. They were run
# on a checkout at 7ccce0f, before lib/paths.tcl and sta/ were committed, on a
# build/lib/tt_025C_1v80/isotau_hd_tt_025C_1v80.lib whose dfxtp_1 group equals
# the committed sample (commit e7ddb2c).
set report [read_text [file join $root tests cases paths_flop_flop_sta.txt]]
set missing_cell [read_text [file join $root tests cases paths_missing_cell_sta.txt]]
set fragment [file join $root tests cases paths_dfxtp_1.lib]

# NETLISTS

test verilog-1 {both timed netlists read as their cells and nets} -body {
    set one [isotau::paths::read_verilog [file join $root sta flop_flop.v]]
    set two [isotau::paths::read_verilog [file join $root sta flop_latch_flop.v]]
    list [dict get $one module] [dict get $one inputs] [dict get $one wires] \
        [dict map {name entry} [dict get $two instances] {dict get $entry cell}] \
        [dict get $two instances U2 pins]
} -result {flop_flop {clk d} q1 {U1 sky130_fd_sc_hd__dfxtp_1 U2 sky130_fd_sc_hd__dlxtn_1 U3 sky130_fd_sc_hd__dfxtp_1} {D q1 GATE_N clk_latch Q q2}}

test verilog-2 {capturing pins are on the nets between the cells} -body {
    set one [isotau::paths::read_verilog [file join $root sta flop_flop.v]]
    set two [isotau::paths::read_verilog [file join $root sta flop_latch_flop.v]]
    list [isotau::paths::pin_net $one U2/D] [isotau::paths::pin_net $two U3/D] [isotau::paths::pin_net $two U1/CLK]
} -result {q1 q2 clk}

test verilog-3 {a pin that is not connected fails} -body {
    isotau::paths::pin_net [isotau::paths::read_verilog [file join $root sta flop_flop.v]] U2/RESET_B
} -returnCodes error -match glob -result {*instance U2 * has no pin RESET_B connected*}

test verilog-4 {positional connections fail} -body {
    isotau::paths::read_verilog [write_text positional.v \
        "module top (clk, d, q);\n input clk, d;\n output q;\n cell U1 (clk, d, q);\nendmodule\n"]
} -returnCodes error -match glob -result {*connections 'clk, d, q' do not parse*}

test verilog-5 {an undeclared net fails} -body {
    isotau::paths::read_verilog [write_text undeclared.v \
        "module top (clk, d, q);\n input clk, d;\n output q;\n cell U1 (.CLK(clk), .D(stray), .Q(q));\nendmodule\n"]
} -returnCodes error -match glob -result {*pin D is on undeclared net stray*}

test verilog-6 {a file cut short before endmodule fails} -body {
    isotau::paths::read_verilog [write_text short.v "module top (clk, d, q);\n input clk, d;\n output q;\n"]
} -returnCodes error -match glob -result {*has 0 endmodule lines*}

# CLOCK WAVEFORMS
# Period 4 ns, offset 1 ns, stop 6.6 ns, 0.1 ns slew over a 0.6 span, so each
# ramp is 1/6 ns and starts 1/12 ns before its 50% time.

proc wave_ns {values} {
    lmap value $values {format %.4f [expr {$value < 1.0 ? $value * 1e9 : $value}]}
}

test clock-1 {clk: low, rising at 1 and 5 ns, falling at 3 ns} -body {
    wave_ns [isotau::paths::clock_wave 0.0 2e-9 4e-9 1e-9 6.6e-9 [expr {1e-10 / 0.6}] 0.5 1.8]
} -result {0.0000 0.0000 0.9167 0.0000 1.0833 1.8000 2.9167 1.8000 3.0833 0.0000 4.9167 0.0000 5.0833 1.8000}

test clock-2 {clk_latch: high, falling with clk's rising edges} -body {
    wave_ns [isotau::paths::clock_wave 2e-9 4e-9 4e-9 1e-9 6.6e-9 [expr {1e-10 / 0.6}] 0.5 1.8]
} -result {0.0000 1.8000 0.9167 1.8000 1.0833 0.0000 2.9167 0.0000 3.0833 1.8000 4.9167 1.8000 5.0833 0.0000}

test clock-3 {an edge whose ramp starts before time 0 fails} -body {
    isotau::paths::clock_wave 0.0 2e-9 4e-9 0.05e-9 6.6e-9 [expr {1e-10 / 0.6}] 0.5 1.8
} -returnCodes error -match glob -result {*starts before time 0 or before the previous edge ends*}

test clock-4 {a waveform longer than the period fails} -body {
    isotau::paths::clock_wave 1e-9 5e-9 4e-9 1e-9 6.6e-9 1e-10 0.5 1.8
} -returnCodes error -match glob -result {*does not fit one period*}

# DECK
# Subcircuits with the extracted port order and no devices

set netlists [dict create \
    sky130_fd_sc_hd__dfxtp_1 [write_text dfxtp_1.spice ".subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q\n.ends\n"] \
    sky130_fd_sc_hd__dlxtn_1 [write_text dlxtn_1.spice ".subckt sky130_fd_sc_hd__dlxtn_1 D GATE_N VGND VNB VPB VPWR Q\n.ends\n"]]
set corner [dict create name tt_025C_1v80 section tt temp 25 vdd 1.8]
set terms {1e-9 1e-12 0.5 0.6}

test deck-1 {cells, wires and loads of the latch path} -body {
    set design [isotau::paths::read_verilog [file join $root sta flop_latch_flop.v]]
    set text [isotau::paths::deck flop_latch_flop $design {launch U1/CLK capture U3/D} $corner $netlists $terms]
    regexp -all -inline -line {^(?:x|c|vin_)\S+ .*$} $text
} -result {{xu1 clk d vgnd vnb vpb vpwr q1 sky130_fd_sc_hd__dfxtp_1} {xu2 q1 clk_latch vgnd vnb vpb vpwr q2 sky130_fd_sc_hd__dlxtn_1} {xu3 clk q2 vgnd vnb vpb vpwr q sky130_fd_sc_hd__dfxtp_1} {cwire_q1 q1 0 5e-15} {cwire_q2 q2 0 5e-15} {cload_q q 0 1e-14} {vin_clk clk 0 pwl(0 0 1 0)} {vin_clk_latch clk_latch 0 pwl(0 0 1 0)} {vin_d d 0 pwl(0 0 1 0)}}

# Launch at 1 + 4 = 5 ns; window a quarter period before it (4 ns); stop
# 0.4 period after it (6.6 ns); data crosses at 2 ns, so its ramp starts at
# 2 - 1/12 = 1.9167 ns.
test deck-2 {timeline and measured nodes of the flop path} -body {
    set design [isotau::paths::read_verilog [file join $root sta flop_flop.v]]
    set text [isotau::paths::deck flop_flop $design {launch U1/CLK capture U2/D} $corner $netlists $terms]
    list {*}[regexp -inline -line {^let window\[0\] = .*$} $text] {*}[regexp -inline -line {^let stop\[0\] = .*$} $text] \
        {*}[regexp -inline -line {^let data_start\[0\] = .*$} $text] \
        [regexp -all -inline {trig v\(\S+\) val=\S+ rise=1 td=window targ v\(\S+\) val=\S+ (?:rise|fall)=1} $text]
} -result {{let window[0] = 4.0000000000000002e-09} {let stop[0] = 6.6000000000000004e-09} {let data_start[0] = 1.9166666666666669e-09} {{trig v(clk) val=0.90000000000000002 rise=1 td=window targ v(q1) val=0.90000000000000002 rise=1} {trig v(clk) val=0.90000000000000002 rise=1 td=window targ v(q1) val=0.90000000000000002 fall=1}}}

test deck-3 {a cell port left open fails} -body {
    set design [isotau::paths::read_verilog [write_text open.v \
        "module open (clk, d, q);\n input clk, d;\n output q;\n sky130_fd_sc_hd__dfxtp_1 U1 (.CLK(clk), .Q(q));\nendmodule\n"]]
    isotau::paths::deck open $design {launch U1/CLK capture U1/Q} $corner $netlists $terms
} -returnCodes error -match glob -result {*port D of sky130_fd_sc_hd__dfxtp_1 is not connected on U1*}

test deck-4 {a cell without an extracted netlist fails} -body {
    set design [isotau::paths::read_verilog [file join $root sta flop_latch_flop.v]]
    isotau::paths::deck flop_latch_flop $design {launch U1/CLK capture U3/D} $corner \
        [dict remove $netlists sky130_fd_sc_hd__dlxtn_1] $terms
} -returnCodes error -match glob -result {*no extracted netlist given for cell sky130_fd_sc_hd__dlxtn_1 of U2*}

# SIMULATION RESULTS

set passes {
    {key {pass 0} values {arrival 3.5279330000000000e-10 before 3.4124919999999997e-06 settled 1.7999999712029597e+00}}
    {key {pass 1} values {arrival 3.4911040000000002e-10 before 1.7999999999999998e+00 settled 4.9315177825805251e-09}}
}

test arrivals-1 {both passes of a run} -body {
    isotau::paths::arrivals $passes 1.8 run
} -result {rise 3.5279330000000000e-10 fall 3.4911040000000002e-10}

test arrivals-2 {a capturing pin that does not reach its new level fails} -body {
    isotau::paths::arrivals [lreplace $passes 1 1 {key {pass 1} values {arrival 3.49e-10 before 1.8 settled 0.1}}] 1.8 run
} -returnCodes error -result {paths: run: fall pass: capturing pin ends at 0.1 V, not at 0.0 V}

test arrivals-3 {a capturing pin that starts at the new level fails} -body {
    isotau::paths::arrivals [lreplace $passes 0 0 {key {pass 0} values {arrival 3.5e-10 before 1.7 settled 1.8}}] 1.8 run
} -returnCodes error -result {paths: run: rise pass: capturing pin is at 1.7 V before the launching edge, not at 0.0 V}

test arrivals-4 {a missing pass fails} -body {
    isotau::paths::arrivals [lrange $passes 0 0] 1.8 run
} -returnCodes error -result {paths: run: no fall arrival}

# STA REPORT

test sta-1 {rise and fall arrivals at U2/D} -body {
    list [dict get [isotau::paths::sta_section $report U2/D rise] arrival] \
        [dict get [isotau::paths::sta_section $report U2/D fall] arrival]
} -result {0.35482 0.34945}

test sta-2 {a missing section fails} -body {
    isotau::paths::sta_section [string map {"== arrival fall U2/D" ""} $report] U2/D fall
} -returnCodes error -match glob -result {*no section '== arrival fall U2/D'*}

test sta-3 {a garbled arrival fails} -body {
    isotau::paths::sta_section [string map {"0.35482   data arrival time" "0.35x82   data arrival time"} $report] U2/D rise
} -returnCodes error -match glob -result {*data arrival time '0.35x82' is not a number*}

test sta-4 {a garbled load fails} -body {
    isotau::paths::sta_section [string map {"0.00683    0.08859" "0.0o683    0.08859"} $report] U2/D rise
} -returnCodes error -match glob -result {*cap '0.0o683' is not a number*}

test sta-5 {a path that ends on the other edge fails} -body {
    isotau::paths::sta_section [string map {"0.35482 ^ U2/D" "0.35482 v U2/D"} $report] U2/D rise
} -returnCodes error -match glob -result {*does not end at a rise edge on U2/D*}

test sta-6 {a section with no path fails} -body {
    isotau::paths::sta_section "== arrival rise U2/D\nNo paths found.\n== arrival fall U2/D\n" U2/D rise
} -returnCodes error -match glob -result {*has no Cap Slew Delay Time Description header*}

# STA RUNS

test sta-run-1 {a missing cell stops the path and names the cell} -body {
    isotau::paths::sta_check $missing_cell 1 flop_latch_flop
} -returnCodes error -match glob -result {paths: sta for flop_latch_flop failed: cell sky130_fd_sc_hd__dlxtn_1 of instance U2 in */sta/flop_latch_flop.v is missing from *}

test sta-run-2 {a failed run without an Error line fails} -body {
    isotau::paths::sta_check $report 1 flop_flop
} -returnCodes error -result {paths: sta for flop_flop ended with status 1}

test sta-run-3 {a warning in a run that ended well fails} -body {
    isotau::paths::sta_check "Warning 198: something\n$report" 0 flop_flop
} -returnCodes error -match glob -result {*warned: Warning 198: something*}

test sta-run-4 {a clean run passes} -body {
    isotau::paths::sta_check $report 0 flop_flop
} -result {}

# COMPARISON
# 0.0625 / 0.625 is exactly 10% in binary, on either side.

test error-1 {error is taken against ngspice} -body {
    list [isotau::paths::error_of 0.6875 0.625] [isotau::paths::error_of 0.625 0.6875]
} -result {0.1 0.09090909090909091}

test error-2 {a garbled or non-positive ngspice arrival fails} -body {
    list [catch {isotau::paths::error_of 0.5 0.5x} one] $one [catch {isotau::paths::error_of 0.5 0} two] $two
} -result {1 {paths: arrival '0.5x' is not a number} 1 {paths: ngspice arrival 0 is not positive}}

test judge-1 {10% above passes} -body {
    dict get [isotau::paths::judge [list [row flop_flop rise 0.6875 0.625]] 10.0] path
} -result flop_flop

test judge-2 {just past 10% above fails} -body {
    isotau::paths::judge [list [row flop_flop rise 0.68751 0.625]] 10.0
} -returnCodes error -result {paths: worst timed-path error 10.002% (flop_flop rise) exceeds 10.0%}

test judge-3 {10% below passes, just past it fails} -body {
    list [dict get [isotau::paths::judge [list [row flop_flop fall 0.5625 0.625]] 10.0] edge] \
        [catch {isotau::paths::judge [list [row flop_flop fall 0.56249 0.625]] 10.0}]
} -result {fall 1}

test worst-1 {the worst of two unequal errors in both orders} -body {
    set small [row flop_flop rise 0.63 0.625]
    set large [row flop_latch_flop fall 0.66 0.625]
    list [dict get [isotau::paths::worst [list $small $large]] path] \
        [dict get [isotau::paths::worst [list $large $small]] path]
} -result {flop_latch_flop flop_latch_flop}

test worst-2 {a miss in either order fails the judgement} -body {
    set small [row flop_flop rise 0.63 0.625]
    set miss [row flop_latch_flop fall 0.70 0.625]
    list [catch {isotau::paths::judge [list $small $miss] 10.0}] [catch {isotau::paths::judge [list $miss $small] 10.0}]
} -result {1 1}

test worst-3 {no rows fails} -body {
    isotau::paths::judge {} 10.0
} -returnCodes error -result {paths: no timed path was compared}

# REPORT

test report-1 {one line a path and edge, the worst last} -body {
    set rows [list [row flop_flop rise 354.82e-12 352.79e-12] [row flop_flop fall 349.45e-12 349.11e-12]]
    lrange [split [isotau::paths::report_text tt_025C_1v80 lib $rows {}] \n] 3 end
} -result {{path             edge    STA (ps)  ngspice (ps)  error (%)} {flop_flop        rise       354.8         352.8       0.58} {flop_flop        fall       349.5         349.1       0.10} {} {worst: 0.58% (flop_flop rise), limit 10.0%, pass}}

test report-3 {a miss is marked on the worst line} -body {
    set rows [list [row flop_flop rise 0.68751 0.625] [row flop_flop fall 0.5 0.5]]
    lindex [split [isotau::paths::report_text tt_025C_1v80 lib $rows {}] \n] end
} -result {worst: 10.00% (flop_flop rise), limit 10.0%, FAIL}

test report-2 {a stopped path leaves the worst undecided} -body {
    set rows [list [row flop_flop rise 354.82e-12 352.79e-12]]
    lrange [split [isotau::paths::report_text tt_025C_1v80 lib $rows {flop_latch_flop {cell missing}}] \n] end-2 end
} -result {{flop_latch_flop stopped: cell missing} {} {worst: not decided, because flop_latch_flop stopped}}

# HAND SUM
# Path 1 in the report: clk (0.1 ns) at U1/CLK and 0.00683 pF on U1/Q.
# index_1 0.0531329 to 0.122474: u = 0.0468671 / 0.0693411 = 0.67589
# index_2 0.00343455 to 0.00900162: w = 0.00339545 / 0.00556707 = 0.60992
# cell_rise corners 0.311905 0.3542824 / 0.3371752 0.3795496 give 0.35483 ns
# cell_fall corners 0.318939 0.3415216 / 0.3437084 0.3662916 give 0.34945 ns
# against STA arrivals 0.35482 and 0.34945 ns.

proc hand_sum {report fragment edge} {
    set section [isotau::paths::sta_section $report U2/D $edge]
    foreach row [dict get $section rows] {
        if {[dict exists $row pin]} {
            dict set pins [dict get $row pin] $row
        }
    }
    set slew [dict get $pins U1/CLK slew]
    set load [dict get $pins U1/Q cap]
    foreach timing [isotau::liberty::tables $fragment sky130_fd_sc_hd__dfxtp_1] {
        if {[dict get $timing pin] eq "Q" && [dict get $timing timing_type] eq "rising_edge"} {
            set delay [isotau::liberty::interpolate [dict get $timing tables cell_$edge] $slew $load]
        }
    }
    list [dict get $section arrival] $delay
}

test hand-1 {rising arrival at U2/D is the clock-to-Q rise within 0.5 ps} -body {
    lassign [hand_sum $report $fragment rise] arrival sum
    list [format %.5f $sum] [expr {abs($arrival - $sum) <= 0.0005}]
} -result {0.35483 1}

test hand-2 {falling arrival at U2/D is the clock-to-Q fall within 0.5 ps} -body {
    lassign [hand_sum $report $fragment fall] arrival sum
    list [format %.5f $sum] [expr {abs($arrival - $sum) <= 0.0005}]
} -result {0.34945 1}

# 0.005 pF of wire and 0.0018283 pF of U2/D give 0.0068283 pF
test hand-3 {load on U1/Q is the wire and the D pin} -body {
    set group [isotau::liberty::cell_group $fragment sky130_fd_sc_hd__dfxtp_1]
    set pin [lindex [isotau::liberty::groups $group pin D] 0]
    set expected [expr {$isotau::paths::wire_load + [isotau::liberty::attribute $pin rise_capacitance]}]
    foreach row [dict get [isotau::paths::sta_section $report U2/D rise] rows] {
        if {[dict exists $row pin] && [dict get $row pin] eq "U1/Q"} {
            set load [dict get $row cap]
        }
    }
    expr {abs($load - $expected) <= 1e-5}
} -result 1

# HAND SUM THROUGH THE LATCH
# Path 2 in the saved report of `make paths` on the tree that became commit
# 00750d0, whose dlxtn_1 equals the sample of commit 28657f5:
# U1 launches into 0.005 pF of wire and U2/D (0.0020226 pF), and U2's D to Q
# drives 0.00683 pF from the D slew that the report shows.
# rise: dfxtp_1 0.35630 ns at (0.1 ns, 0.0070226 pF) + dlxtn_1 D to Q
#       0.38436 ns at (0.09058 ns, 0.00683 pF) = 0.74065 ns, STA 0.74064 ns
# fall: 0.35024 ns + 0.25611 ns at (0.04478 ns, 0.00683 pF) = 0.60635 ns,
#       STA 0.60634 ns
set latch_report [read_text [file join $root tests cases paths_flop_latch_flop_sta.txt]]
set latch_fragment [file join $root tests cases paths_dlxtn_1.lib]

proc latch_hand_sum {edge} {
    set section [isotau::paths::sta_section $::latch_report U3/D $edge]
    foreach row [dict get $section rows] {
        if {[dict exists $row pin]} {
            dict set pins [dict get $row pin] $row
        }
    }
    set group [isotau::liberty::cell_group $::latch_fragment sky130_fd_sc_hd__dlxtn_1]
    set data [lindex [isotau::liberty::groups $group pin D] 0]
    set load [expr {$isotau::paths::wire_load + [isotau::liberty::attribute $data ${edge}_capacitance]}]
    foreach timing [isotau::liberty::tables $::fragment sky130_fd_sc_hd__dfxtp_1] {
        if {[dict get $timing timing_type] eq "rising_edge"} {
            set launch [isotau::liberty::interpolate [dict get $timing tables cell_$edge] $isotau::paths::slew $load]
        }
    }
    foreach timing [isotau::liberty::tables $::latch_fragment sky130_fd_sc_hd__dlxtn_1] {
        if {[dict get $timing timing_type] eq "combinational"} {
            set through [isotau::liberty::interpolate [dict get $timing tables cell_$edge] \
                [dict get $pins U2/D slew] [dict get $pins U2/Q cap]]
        }
    }
    list [dict get $section arrival] [expr {$launch + $through}]
}

test hand-4 {rising arrival at U3/D is the clock to Q of U1 plus D to Q of the latch within 0.5 ps} -body {
    lassign [latch_hand_sum rise] arrival sum
    list [format %.5f $sum] [expr {abs($arrival - $sum) <= 0.0005}]
} -result {0.74065 1}

test hand-5 {falling arrival at U3/D through the latch within 0.5 ps} -body {
    lassign [latch_hand_sum fall] arrival sum
    list [format %.5f $sum] [expr {abs($arrival - $sum) <= 0.0005}]
} -result {0.60635 1}

file delete -force $scratch
cleanupTests
