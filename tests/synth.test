package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
if {[lsearch $auto_path [file join $root lib]] < 0} {
    lappend auto_path [file join $root lib]
}
package require isotau::synth

set cases [file join $root tests cases]
set ours [file join $cases synth_ours.lib]
set kit [file join $cases synth_kit.lib]
set scratch [file join [temporaryDirectory] synth]
file delete -force $scratch
file mkdir $scratch

proc case {name} {
    file join $::cases $name
}

proc write_text {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A one-module netlist around BODY
proc netlist {name top body} {
    write_text $name "module ${top}(clk, d, q);\n  input clk;\n  input d;\n  output q;\n$body\nendmodule\n"
}

proc flop {cell name from to} {
    return "  $cell $name (\n    .CLK(clk),\n    .D($from),\n    .Q($to)\n  );\n"
}

proc shipped_kit {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so the shipped Liberty cannot be read"
    }
    file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib
}

# READING THE NETLIST

test netlist-1 {every instance with its cell and line} -body {
    ::isotau::synth::read_netlist [case mapped_clean.v]
} -result {sync2_reset {{_2_ sky130_fd_sc_hd__and2_0 13} {_3_ sky130_fd_sc_hd__and2_0 18} {_4_ sky130_fd_sc_hd__dfxtp_1 23} {_5_ sky130_fd_sc_hd__dfxtp_1 28}}}

test netlist-2 {escaped cell and instance names lose their backslash, comments are skipped} -body {
    ::isotau::synth::read_netlist [case mapped_leftover.v]
} -result {sync2 {{_0_ sky130_fd_sc_hd__dfxtp_1 9} {{stages_reg[1]} {$_DFF_P_} 14}}}

test netlist-3 {parameters of a coarse cell are passed over} -body {
    set path [netlist coarse.v sync2 "  \\\$dff  #(\n    .CLK_POLARITY(1'h1),\n    .WIDTH(32'd2)\n  ) _0_ (\n    .CLK(clk),\n    .D({ stages\[0\], d }),\n    .Q(stages)\n  );"]
    ::isotau::synth::read_netlist $path
} -result {sync2 {{_0_ {$dff} 5}}}

test netlist-4 {missing netlist fails} -body {
    ::isotau::synth::read_netlist [case no_such_mapped.v]
} -returnCodes error -match glob -result {synth: cannot read netlist *no_such_mapped.v}

test netlist-5 {empty netlist fails} -body {
    ::isotau::synth::read_netlist [write_text empty.v " \n\n"]
} -returnCodes error -match glob -result {synth: netlist *empty.v is empty}

test netlist-6 {instance without its closing parenthesis fails at its line} -body {
    ::isotau::synth::read_netlist [case mapped_garbled.v]
} -returnCodes error -match glob -result {synth: *mapped_garbled.v line 9: statement 'sky130_fd_sc_hd__dfxtp_1 _0_ *' is not closed}

test netlist-7 {instance without a connection list fails} -body {
    ::isotau::synth::read_netlist [netlist bare.v sync2 "  sky130_fd_sc_hd__dfxtp_1 _0_;"]
} -returnCodes error -match glob -result {synth: *bare.v line 5: sky130_fd_sc_hd__dfxtp_1 instance has no name and connection list}

test netlist-8 {text after the connection list fails} -body {
    ::isotau::synth::read_netlist [netlist trailing.v sync2 "  sky130_fd_sc_hd__dfxtp_1 _0_ (.CLK(clk)) x;"]
} -returnCodes error -match glob -result {synth: *trailing.v line 5: connection list of _0_ (sky130_fd_sc_hd__dfxtp_1) does not end the statement}

test netlist-9 {always block of an unmapped register fails} -body {
    ::isotau::synth::read_netlist [netlist always.v sync2 "  reg \[1:0\] stages;\n  always @(posedge clk)\n    stages\[0\] <= d;"]
} -returnCodes error -match glob -result {synth: *always.v line 6: 'always' in module sync2 is behavioural code, not a mapped cell}

test netlist-10 {assign with an operator fails} -body {
    ::isotau::synth::read_netlist [netlist logic.v sync2 "  assign q = d & clk;"]
} -returnCodes error -match glob -result {synth: *logic.v line 5: assign in module sync2 holds '&', which is logic outside any cell}

test netlist-11 {assign of a bit, a concatenation and a constant passes} -body {
    ::isotau::synth::read_netlist [netlist wiring.v sync2 "  wire \[1:0\] w;\n  assign w = { d, 1'h0 };\n  assign q = w\[1\];"]
} -result {sync2 {}}

test netlist-12 {missing endmodule fails} -body {
    ::isotau::synth::read_netlist [write_text open.v "module sync2(clk);\n  input clk;\n"]
} -returnCodes error -match glob -result {synth: *open.v ends inside module sync2}

test netlist-13 {stray closing parenthesis fails} -body {
    ::isotau::synth::read_netlist [netlist stray.v sync2 "  sky130_fd_sc_hd__dfxtp_1 _0_ (.CLK(clk)));"]
} -returnCodes error -match glob -result {synth: *stray.v line 5: ')' closes nothing}

test netlist-14 {text that is not Verilog fails} -body {
    ::isotau::synth::read_netlist [write_text prose.v "This is not a netlist;\n"]
} -returnCodes error -match glob -result {synth: *prose.v line 1: 'This' outside a module}

# CELL KINDS

test kinds-1 {ff, latch and statetable cells are registers, the rest combinational, absent cells left out} -body {
    ::isotau::synth::cell_kinds $kit {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__dlclkp_1 sky130_fd_sc_hd__nand2_1
        sky130_fd_sc_hd__dfxtp_2 sky130_fd_sc_hd__dlxtn_1 sky130_fd_sc_hd__and2_0}
} -result {sky130_fd_sc_hd__and2_0 combinational sky130_fd_sc_hd__dfxtp_2 register sky130_fd_sc_hd__dlclkp_1 register sky130_fd_sc_hd__dlxtn_1 register sky130_fd_sc_hd__inv_1 combinational}

test kinds-2 {missing library fails} -body {
    ::isotau::synth::cell_kinds [case no_such.lib] {sky130_fd_sc_hd__dfxtp_1}
} -returnCodes error -match glob -result {synth: cannot read library *no_such.lib}

test kinds-3 {library without a cell fails} -body {
    ::isotau::synth::cell_kinds [write_text nocell.lib "library (none) {\n    time_unit : \"1ns\";\n}\n"] {sky130_fd_sc_hd__dfxtp_1}
} -returnCodes error -match glob -result {synth: library *nocell.lib holds no cell}

test kinds-4 {garbled cell group fails} -body {
    # the ff group of dfxtp_1 is never closed
    set path [write_text broken.lib "library (broken) \{\n    cell (sky130_fd_sc_hd__dfxtp_1) \{\n        ff (IQ, IQ_N) \{\n            clocked_on : \"CLK\";\n    \}\n    cell (sky130_fd_sc_hd__inv_1) \{\n    \}\n\}\n"]
    ::isotau::synth::cell_kinds $path {sky130_fd_sc_hd__dfxtp_1}
} -returnCodes error -match glob -result {liberty: *broken.lib*}

test kinds-kit-1 {the shipped tt Liberty marks its flip-flop and clock gate as registers, and2_0 not} -body {
    ::isotau::synth::cell_kinds [shipped_kit] {sky130_fd_sc_hd__dfxtp_2 sky130_fd_sc_hd__and2_0 sky130_fd_sc_hd__dlclkp_1}
} -result {sky130_fd_sc_hd__and2_0 combinational sky130_fd_sc_hd__dfxtp_2 register sky130_fd_sc_hd__dlclkp_1 register}

# CHECK

test check-1 {clean netlist passes with its counts} -body {
    # mapped_clean.v by hand: _4_, _5_ dfxtp_1 (2 registers), _2_, _3_ and2_0
    # (2 gates in front of D), 4 instances
    ::isotau::synth::check [case mapped_clean.v] sync2_reset 2 $ours $kit
} -result {top sync2_reset instances 4 registers {sky130_fd_sc_hd__dfxtp_1 2} combinational {sky130_fd_sc_hd__and2_0 2} problems {}}

test check-2 {kit flip-flop among ours fails, naming the instance and its cell} -body {
    ::isotau::synth::check [case mapped_kit_flop.v] sync3 3 $ours $kit
} -returnCodes error -match glob -result {synth: *mapped_kit_flop.v: instance _1_ (line 14) is the kit register sky130_fd_sc_hd__dfxtp_2, not one of our cells; sync3 holds 2 of our registers, fewer than the 3 it asks for}

test check-3 {kit flip-flop first and ours after fails the same way} -body {
    set path [netlist kit_first.v sync2 "[flop sky130_fd_sc_hd__dfxtp_2 _0_ d s0][flop sky130_fd_sc_hd__dfxtp_1 _1_ s0 q]"]
    ::isotau::synth::check $path sync2 1 $ours $kit
} -returnCodes error -match glob -result {synth: *kit_first.v: instance _0_ (line 5) is the kit register sky130_fd_sc_hd__dfxtp_2, not one of our cells}

test check-4 {leftover internal flip-flop fails, naming the instance and its cell} -body {
    ::isotau::synth::check [case mapped_leftover.v] sync2 2 $ours $kit
} -returnCodes error -match glob -result {synth: *mapped_leftover.v: instance stages_reg\[1\] (line 14) is the Yosys register $_DFF_P_, not one of our cells; *}

test check-5 {two registers where three are asked for fails} -body {
    ::isotau::synth::check [case mapped_short.v] sync3 3 $ours $kit
} -returnCodes error -match glob -result {synth: *mapped_short.v: sync3 holds 2 of our registers, fewer than the 3 it asks for}

test check-6 {two registers where two are asked for pass} -body {
    dict get [::isotau::synth::check [case mapped_short.v] sync3 2 $ours $kit] registers
} -result {sky130_fd_sc_hd__dfxtp_1 2}

test check-7 {more registers than asked for pass} -body {
    dict get [::isotau::synth::check [case mapped_clean.v] sync2_reset 1 $ours $kit] registers
} -result {sky130_fd_sc_hd__dfxtp_1 2}

test check-8 {netlist without a register fails} -body {
    set path [netlist gates.v sync2 "  sky130_fd_sc_hd__and2_0 _0_ (\n    .A(d),\n    .B(clk),\n    .X(q)\n  );"]
    ::isotau::synth::check $path sync2 2 $ours $kit
} -returnCodes error -match glob -result {synth: *gates.v: sync2 holds no register}

test check-9 {empty module fails as a netlist without a register} -body {
    ::isotau::synth::check [netlist hollow.v sync2 "  assign q = d;"] sync2 2 $ours $kit
} -returnCodes error -match glob -result {synth: *hollow.v: sync2 holds no register}

test check-10 {cell in neither library fails} -body {
    set path [netlist foreign.v sync2 "[flop sky130_fd_sc_hd__dfxtp_1 _0_ d s0][flop sky130_fd_sc_hd__dfxtp_1 _1_ s0 s1]  sky130_fd_sc_hd__buf_1 _2_ (\n    .A(s1),\n    .X(q)\n  );"]
    ::isotau::synth::check $path sync2 2 $ours $kit
} -returnCodes error -match glob -result {synth: *foreign.v: instance _2_ (line 15) has cell sky130_fd_sc_hd__buf_1, which is in neither library}

test check-11 {unmapped internal gate fails} -body {
    set path [netlist gate.v sync2 "[flop sky130_fd_sc_hd__dfxtp_1 _0_ d s0][flop sky130_fd_sc_hd__dfxtp_1 _1_ s0 s1]  \\\$_AND_  _2_ (\n    .A(s1),\n    .B(d),\n    .Y(q)\n  );"]
    ::isotau::synth::check $path sync2 2 $ours $kit
} -returnCodes error -match glob -result {synth: *gate.v: instance _2_ (line 15) is the unmapped Yosys cell $_AND_}

test check-12 {kit clock gate is a foreign register} -body {
    set path [netlist gated.v sync2 "[flop sky130_fd_sc_hd__dfxtp_1 _0_ d s0][flop sky130_fd_sc_hd__dfxtp_1 _1_ s0 q]  sky130_fd_sc_hd__dlclkp_1 _2_ (\n    .CLK(clk),\n    .GATE(d),\n    .GCLK(g)\n  );"]
    ::isotau::synth::check $path sync2 2 $ours $kit
} -returnCodes error -match glob -result {synth: *gated.v: instance _2_ (line 15) is the kit register sky130_fd_sc_hd__dlclkp_1, not one of our cells}

test check-13 {our latch and our flip-flop both count} -body {
    set path [netlist mixed.v sync2 "  sky130_fd_sc_hd__dlxtn_1 _0_ (\n    .GATE_N(clk),\n    .D(d),\n    .Q(s0)\n  );\n[flop sky130_fd_sc_hd__dfxtp_1 _1_ s0 q]"]
    dict get [::isotau::synth::check $path sync2 2 $ours $kit] registers
} -result {sky130_fd_sc_hd__dfxtp_1 1 sky130_fd_sc_hd__dlxtn_1 1}

test check-14 {missing netlist fails} -body {
    ::isotau::synth::check [case no_such_mapped.v] sync2 2 $ours $kit
} -returnCodes error -match glob -result {synth: cannot read netlist *no_such_mapped.v}

test check-15 {garbled netlist fails} -body {
    ::isotau::synth::check [case mapped_garbled.v] sync2 2 $ours $kit
} -returnCodes error -match glob -result {synth: *mapped_garbled.v line 9: *is not closed}

test check-16 {netlist without the top fails} -body {
    ::isotau::synth::check [case mapped_clean.v] sync2 2 $ours $kit
} -returnCodes error -match glob -result {synth: netlist *mapped_clean.v has no module sync2}

test check-17 {netlist with a second module fails} -body {
    set path [write_text two.v "[read_text [case mapped_short.v]]module spare(a);\n  input a;\nendmodule\n"]
    ::isotau::synth::check $path sync3 2 $ours $kit
} -returnCodes error -match glob -result {synth: netlist *two.v holds sync3, spare, where one flat module sync3 is expected}

test check-18 {expected count that is not a positive integer fails} -body {
    list [catch {::isotau::synth::check [case mapped_clean.v] sync2_reset two $ours $kit} first] $first \
        [catch {::isotau::synth::check [case mapped_clean.v] sync2_reset 0 $ours $kit} second] $second
} -result {1 {synth: expected register count 'two' of sync2_reset is not a positive integer} 1 {synth: expected register count '0' of sync2_reset is not a positive integer}}

test check-19 {missing own library fails} -body {
    ::isotau::synth::check [case mapped_clean.v] sync2_reset 2 [case no_such.lib] $kit
} -returnCodes error -match glob -result {synth: cannot read library *no_such.lib}

test check-20 {missing kit library fails} -body {
    ::isotau::synth::check [case mapped_clean.v] sync2_reset 2 $ours [case no_such.lib]
} -returnCodes error -match glob -result {synth: cannot read library *no_such.lib}

# REPORT

test report-1 {table of a passing and a failing design} -body {
    # register column of the failing row by hand: 2 dfxtp_1 + 1 dfxtp_2 = 3
    set rows [list \
        [dict merge {design sync2.v} [::isotau::synth::tally [case mapped_clean.v] sync2_reset 2 $ours $kit]] \
        [dict merge {design sync3.v} [::isotau::synth::tally [case mapped_kit_flop.v] sync3 3 $ours $kit]]]
    ::isotau::synth::report_text $rows ours.lib kit.lib
} -result {our library: ours.lib
kit library: kit.lib

design   top          registers  register cells                                              other cells                  verdict
sync2.v  sync2_reset  2          sky130_fd_sc_hd__dfxtp_1 (2)                                sky130_fd_sc_hd__and2_0 (2)  pass
sync3.v  sync3        3          sky130_fd_sc_hd__dfxtp_1 (2), sky130_fd_sc_hd__dfxtp_2 (1)  none                         fail

sync3: instance _1_ (line 14) is the kit register sky130_fd_sc_hd__dfxtp_2, not one of our cells
sync3: sync3 holds 2 of our registers, fewer than the 3 it asks for
}

# SCRIPT AND RUN

test script-1 {Yosys script of one design} -body {
    ::isotau::synth::script /r/synth/sync2.v sync2 /r/ours.lib /r/kit.lib /r/build/synth/sync2.v
} -result {read_verilog "/r/synth/sync2.v"
synth -top sync2
dfflibmap -liberty "/r/ours.lib"
abc -liberty "/r/kit.lib"
opt_clean
write_verilog -noattr -noexpr "/r/build/synth/sync2.v"
stat
}

test script-2 {path with a double quote fails} -body {
    ::isotau::synth::script /r/sync2.v sync2 {/r/"ours".lib} /r/kit.lib /r/out.v
} -returnCodes error -result {synth: our library '/r/"ours".lib' holds a double quote, which a Yosys script cannot carry}

test run-1 {missing design fails before Yosys runs} -body {
    ::isotau::synth::run_yosys [case no_such.v] sync2 $ours $kit $scratch
} -returnCodes error -match glob -result {synth: cannot read design *no_such.v}

test run-2 {empty design fails} -body {
    ::isotau::synth::run_yosys [write_text blank.v ""] sync2 $ours $kit $scratch
} -returnCodes error -match glob -result {synth: design *blank.v is empty}

test run-3 {top that is not a module name fails} -body {
    ::isotau::synth::run_yosys [file join $root synth sync2.v] {sync2; shell} $ours $kit $scratch
} -returnCodes error -result {synth: top 'sync2; shell' is not a Verilog module name}

test run-4 {Yosys missing from PATH fails} -body {
    set saved $::isotau::synth::yosys
    set ::isotau::synth::yosys no_such_yosys_program
    catch {::isotau::synth::run_yosys [file join $root synth sync2.v] sync2 $ours $kit $scratch} message
    set ::isotau::synth::yosys $saved
    set message
} -result "synth: no_such_yosys_program is not on PATH, so sync2 of [file join $root synth sync2.v] cannot be mapped"

test all-1 {every design is reported before the run fails} -body {
    set report [file join $scratch all-1 mapping.txt]
    set designs [list [list [case no_such_a.v] sync2 2] [list [case no_such_b.v] sync3 3]]
    set code [catch {::isotau::synth::map_all $designs $ours $kit [file join $scratch all-1] $report} message]
    list $code $message [regexp -all -line {^no_such_\S+\s+sync\d\s+0\s+none\s+none\s+fail$} [read_text $report]]
} -match glob -result [list 1 "synth: mapping fails for sync2, sync3; see $scratch/all-1/mapping.txt" 2]

test all-2 {top named twice fails} -body {
    ::isotau::synth::map_all {{a.v sync2 2} {b.v sync2 2}} $ours $kit $scratch [file join $scratch all-2.txt]
} -returnCodes error -match glob -result {synth: a top is named twice in sync2 sync2*}

test all-3 {empty design list fails} -body {
    ::isotau::synth::map_all {} $ours $kit $scratch [file join $scratch all-3.txt]
} -returnCodes error -result {synth: no design to map}

test all-4 {design without its register count fails} -body {
    ::isotau::synth::map_all {{a.v sync2}} $ours $kit $scratch [file join $scratch all-4.txt]
} -returnCodes error -result {synth: design 'a.v sync2' is not {file top expected_registers}}

# YOSYS

test yosys-1 {Yosys maps the synchronous-reset synchronizer onto our flip-flop with kit gates in front} -body {
    set row [::isotau::synth::map [file join $root synth sync2.v] sync2_reset 2 $ours [shipped_kit] [file join $scratch yosys]]
    list [dict get $row design] [dict get $row registers] [dict get $row problems] \
        [expr {[dict size [dict get $row combinational]] > 0}] \
        [file exists [file join $scratch yosys sync2_reset.log]]
} -result {sync2.v {sky130_fd_sc_hd__dfxtp_1 2} {} 1 1}

test yosys-2 {Yosys exits non-zero on a top that the design lacks} -body {
    ::isotau::synth::run_yosys [file join $root synth sync2.v] sync4 $ours [shipped_kit] [file join $scratch yosys]
} -returnCodes error -match glob -result "synth: yosys fails on sync4 of *sync2.v (ERROR: Module `sync4' not found!); log [file join $scratch yosys sync4.log]"

test yosys-3 {Yosys exits non-zero on garbled Verilog} -body {
    set design [write_text garbled_rtl.v "module sync2 (input clk\nendmodule\n"]
    ::isotau::synth::run_yosys $design sync2 $ours [shipped_kit] [file join $scratch yosys]
} -returnCodes error -match glob -result {synth: yosys fails on sync2 of *garbled_rtl.v (*garbled_rtl.v:2: ERROR: syntax error*); log *sync2.log}

file delete -force $scratch
cleanupTests
