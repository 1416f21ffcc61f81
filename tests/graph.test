package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require isotau::spice
package require isotau::graph

set cases [file join [file dirname [file normalize [info script]]] cases]

proc graph_of {file cell} {
    ::isotau::graph::build [::isotau::spice::read [file join $::cases $file] $cell]
}

# The kit's library. A missing PDK_ROOT fails the test that needs it.
proc kit_graph {cell} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set file [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    ::isotau::graph::build [::isotau::spice::read $file sky130_fd_sc_hd__$cell]
}

# PORTS AND RAILS
test ports-1 {rails with their pg types, inputs and outputs of an inverter} -body {
    set graph [graph_of inverter.spice inverter]
    list [dict get $graph rails] [dict get $graph inputs] [dict get $graph outputs] \
        [dict get $graph power] [dict get $graph ground]
} -result {{VPWR primary_power VGND primary_ground VPB nwell VNB pwell} A Y VPWR VGND}

test ports-2 {a port that reaches no device fails} -body {
    graph_of garbled.spice dangling
} -returnCodes error -result "[file join $cases garbled.spice]:23: port B of dangling reaches no device"

test ports-3 {two supplies on pfets fail} -body {
    graph_of garbled.spice two_supplies
} -returnCodes error -result "[file join $cases garbled.spice]:28: two_supplies has 2 power rails (VPWR VDD2), not one"

test ports-4 {a bulk port that is also a gate fails} -setup {
    set file [makeFile ".subckt wellgate A VGND VPB VPWR Y\nM1 Y A VPWR VPB pfet_x w=1\nM2 Y VPB VGND VGND nfet_x w=1\n.ends\n" wellgate.spice]
} -body {
    ::isotau::graph::build [::isotau::spice::read $file wellgate]
} -cleanup {
    removeFile wellgate.spice
} -returnCodes error -result "[file join [temporaryDirectory] wellgate.spice]:1: port VPB of wellgate is a bulk terminal and also gate"

test ports-5 {a bulk tied to the supply leaves the supply primary_power} -setup {
    set file [makeFile ".subckt tied A VGND VPWR Y\nM1 Y A VPWR VPWR pfet_x w=1\nM2 Y A VGND VGND nfet_x w=1\n.ends\n" tied.spice]
} -body {
    dict get [::isotau::graph::build [::isotau::spice::read $file tied]] rails
} -cleanup {
    removeFile tied.spice
} -result {VPWR primary_power VGND primary_ground}

test ports-6 {dfxtp_1 from the kit} -body {
    set graph [kit_graph dfxtp_1]
    list [dict get $graph rails] [dict get $graph inputs] [dict get $graph outputs]
} -result {{VPWR primary_power VGND primary_ground VPB nwell VNB pwell} {CLK D} Q}

# COMPONENTS
test components-1 {an inverter is one component gated by its input} -body {
    set graph [graph_of inverter.spice inverter]
    list [dict get $graph components] [dict get $graph edges] [dict get $graph loops]
} -result {{c0 {nodes Y devices {M1 M2} gates A}} {c0 {}} {}}

test components-2 {dfxtp_1: six components, rails and inputs cut} -body {
    set graph [kit_graph dfxtp_1]
    lmap id [dict keys [dict get $graph components]] {lsort [dict get $graph components $id nodes]}
} -result {{a_1017_47 a_634_159 a_891_413 a_975_413} a_1059_315 {a_381_47 a_466_413 a_561_413 a_592_47} Q a_193_47 a_27_47}

test components-3 {a tied-off device between two rails joins no component} -setup {
    set file [makeFile ".subckt decap A VGND VNB VPB VPWR Y\nM1 Y A VPWR VPB pfet_x w=1\nM2 Y A VGND VNB nfet_x w=1\nM3 VGND Y VGND VNB nfet_x w=1\n.ends\n" decap.spice]
} -body {
    set graph [::isotau::graph::build [::isotau::spice::read $file decap]]
    list [dict keys [dict get $graph components]] [dict get $graph components c0 devices]
} -cleanup {
    removeFile decap.spice
} -result {c0 {M1 M2}}

# GATES AND STACKS
test tgates-1 {transmission gates of dfxtp_1, complementary by the clock inverters} -body {
    lmap gate [dict get [kit_graph dfxtp_1] tgates] {
        list [dict get $gate n] [dict get $gate p] [dict get $gate a] [dict get $gate b] [dict get $gate complementary]
    }
} -result {{X13 X3 a_634_159 a_891_413 1} {X17 X4 a_381_47 a_466_413 1}}

test tgates-2 {the latch case has an input and a feedback transmission gate} -body {
    lmap gate [dict get [graph_of tg_latch.spice tg_latch] tgates] {
        list [dict get $gate n] [dict get $gate gn] [dict get $gate gp]
    }
} -result {{M4 E eb} {M10 eb E}}

test clocked-1 {clocked inverters of dfxtp_1: the two feedback stacks} -body {
    lmap stack [dict get [kit_graph dfxtp_1] clocked] {
        list [dict get $stack out] [dict get $stack gp] [dict get $stack gn] [dict get $stack data]
    }
} -result {{a_891_413 a_193_47 a_27_47 a_1059_315} {a_466_413 a_27_47 a_193_47 a_634_159}}

test clocked-2 {clocked inverter latch: input and feedback stacks, either device order} -body {
    lmap stack [dict get [graph_of ci_latch.spice ci_latch] clocked] {
        list [dict get $stack out] [dict get $stack p] [dict get $stack n] [dict get $stack data]
    }
} -result {{m M3 M4 D} {m M9 M10 mb}}

test clocked-3 {a clocked NAND stack (dfrtp_4 master feedback) counts as clocked} -body {
    set found {}
    foreach stack [dict get [kit_graph dfrtp_4] clocked] {
        if {[dict get $stack out] eq "a_543_47"} {
            lappend found [list [dict get $stack gp] [dict get $stack gn] [dict get $stack data]]
        }
    }
    set found
} -result {{a_27_47 a_193_47 RESET_B} {a_27_47 a_193_47 a_761_289}}

test clocked-4 {the scan multiplexer of sdfbbp_1 is two clocked inverters on SCE} -body {
    set found {}
    foreach stack [dict get [kit_graph sdfbbp_1] clocked] {
        if {[dict get $stack out] eq "a_453_363"} {
            lappend found [list [dict get $stack gp] [dict get $stack gn] [dict get $stack data]]
        }
    }
    set found
} -result {{a_423_315 SCE SCD} {SCE a_423_315 D}}

# LOOPS
test loops-1 {dfxtp_1: master and slave loops, both enabled from CLK} -body {
    set graph [kit_graph dfxtp_1]
    lmap loop [dict get $graph loops] {
        set pins {}
        foreach control [dict get $loop controls] {
            lappend pins {*}[::isotau::graph::fan_in $graph $control]
        }
        list [dict get $loop nodes] [lsort -unique $pins]
    }
} -result {{{a_634_159 a_466_413} CLK} {{a_891_413 a_1059_315} CLK}}

test loops-2 {a ring without clocked gates is a loop with no breaker} -body {
    set loop [lindex [dict get [graph_of ring.spice ring] loops] 0]
    list [dict get $loop nodes] [dict get $loop breakers] [dict get $loop controls]
} -result {{n1 n2 n3} {} {}}

test loops-3 {edfxtp_1: the data-enable path adds a loop through both latches} -body {
    lmap loop [dict get [kit_graph edfxtp_1] loops] {llength [dict get $loop components]}
} -result {2 4 2}

test cycles-1 {cycles of a small graph, each once} -body {
    ::isotau::graph::cycles {a {b} b {a c} c {a}}
} -result {{a b} {a b c}}

test cycles-2 {the cycle limit: at the limit passes, one past fails} -body {
    set edges {a {b} b {a c} c {a}}
    set saved $::isotau::graph::cycle_limit
    set ::isotau::graph::cycle_limit 2
    set at [llength [::isotau::graph::cycles $edges]]
    set ::isotau::graph::cycle_limit 1
    set past [catch {::isotau::graph::cycles $edges} message]
    set ::isotau::graph::cycle_limit $saved
    list $at $past $message
} -result {2 1 {component graph has more than 1 cycles}}

test fan_in-1 {fan-in through a chain of components reaches the pin} -body {
    set graph [kit_graph dfxtp_1]
    list [::isotau::graph::fan_in $graph a_193_47] [lsort [::isotau::graph::fan_in $graph Q]]
} -result {CLK {CLK D}}

cleanupTests
