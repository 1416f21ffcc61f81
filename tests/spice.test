package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require isotau::spice

set cases [file join [file dirname [file normalize [info script]]] cases]

proc case {name} {
    file join $::cases $name
}

# The kit's library. A missing PDK_ROOT fails the test that needs it.
proc kit_netlist {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice
}

proc device {netlist name} {
    foreach device [dict get $netlist devices] {
        if {[dict get $device name] eq $name} {
            return $device
        }
    }
    error "no device $name"
}

# NUMBERS
test number-1 {scale suffixes} -body {
    lmap text {650000u 1e+06u 150000u 1meg 1MEG 1m 1M 2mil 1k 1g 1t 1n 1p 1f 1u} {
        ::isotau::spice::number $text
    }
} -result {0.65 1.0 0.15 1000000.0 1000000.0 0.001 0.001 5.08e-5 1000.0 1000000000.0 1000000000000.0 1e-9 1e-12 1e-15 1e-6}

test number-2 {trailing unit letters are ignored after a scale or alone} -body {
    lmap text {10pF 5ohm 3V 1meghz 2.5fs 7x} {::isotau::spice::number $text}
} -result {1e-11 5.0 3.0 1000000.0 2.5e-15 7.0}

test number-3 {mantissa forms and exponents with a suffix} -body {
    lmap text {.5 1. -2n +08 1e3k 1e-08u 1E+2 0.36} {::isotau::spice::number $text}
} -result {0.5 1.0 -2e-9 8.0 1000000.0 1e-14 100.0 0.36}

test number-4 {meg and mil are not read as milli} -body {
    list [::isotau::spice::number 1m] [::isotau::spice::number 1meg] [::isotau::spice::number 1mil]
} -result {0.001 1000000.0 2.54e-5}

foreach {index text} {5 abc 6 1.2.3 7 {} 8 e5 9 1e+ 10 --1 11 1,5} {
    test number-$index "garbage '$text' fails" -body {
        ::isotau::spice::number $text
    } -returnCodes error -match glob -result "*is not a SPICE number"
}

# READER
test read-1 {ports, devices and types of a small cell} -body {
    set netlist [::isotau::spice::read [case inverter.spice] inverter]
    list [dict get $netlist ports] [lmap device [dict get $netlist devices] {dict get $device type}] \
        [dict get $netlist line]
} -result {{A VGND VNB VPB VPWR Y} {p n} 2}

test read-2 {continuation lines are joined and inline comments dropped} -body {
    set netlist [::isotau::spice::read [case syntax.spice] first_cell]
    dict get [device $netlist X1] params
} -result {w 0.65 l 0.15}

test read-3 {upper case .SUBCKT, node names without #, 1e+06u} -body {
    set netlist [::isotau::spice::read [case syntax.spice] first_cell]
    set device [device $netlist X0]
    list [dict get $netlist ports] [dict get $device d] [dict get $device type] [dict get $device params]
} -result {{CLK IN VGND VNB VPB VPWR OUT} mid p {w 1.0 l 0.15}}

test read-4 {spaced equals signs, special nfet, extra parameters} -body {
    set netlist [::isotau::spice::read [case syntax.spice] first_cell]
    list [dict get [device $netlist X2] params] [dict get [device $netlist X3] type] \
        [dict get [device $netlist X3] params]
} -result {{w 0.42 l 0.15} n {w 0.36 l 0.15 mult 1.0}}

test read-5 {capacitors, resistors and other subcircuits} -body {
    set netlist [::isotau::spice::read [case syntax.spice] first_cell]
    list [dict get $netlist caps] [lmap other [dict get $netlist others] {dict get $other kind}]
} -result {{{name Cw0 a OUT b VGND value 1.946e-17} {name Cw1 a IN b mid value 2.5e-15}} {r x}}

test read-6 {second cell: continued port list, meg and mil} -body {
    set netlist [::isotau::spice::read [case syntax.spice] second_cell]
    list [dict get $netlist ports] [dict get [device $netlist M2] params]
} -result {{A Y VPWR VGND VPB VNB} {w 1000000.0 l 5.08e-5}}

test read-7 {cell names match without regard to case, as SPICE does} -body {
    dict get [::isotau::spice::read [case syntax.spice] FIRST_CELL] line
} -result 3

test read-8 {a wrong cell name fails} -body {
    ::isotau::spice::read [case syntax.spice] third_cell
} -returnCodes error -result "[case syntax.spice]: no subcircuit third_cell"

test read-9 {a missing file fails} -body {
    ::isotau::spice::read [case no_such.spice] inverter
} -returnCodes error -result "[case no_such.spice]: no such file"

test read-10 {a truncated file fails at its .subckt} -body {
    ::isotau::spice::read [case truncated.spice] truncated
} -returnCodes error -result "[case truncated.spice]:2: .subckt truncated has no .ends"

test read-11 {a missing .ends fails at the next .subckt, whichever cell is asked for} -body {
    list [catch {::isotau::spice::read [case missing_ends.spice] later_cell} one] $one \
        [catch {::isotau::spice::read [case missing_ends.spice] open_cell} two] $two
} -result [list 1 "[case missing_ends.spice]:6: .subckt later_cell begins inside open_cell, which has no .ends" \
    1 "[case missing_ends.spice]:6: .subckt later_cell begins inside open_cell, which has no .ends"]

test read-12 {a fet with too few nodes fails at its line} -body {
    ::isotau::spice::read [case garbled.spice] few_nodes
} -returnCodes error -result "[case garbled.spice]:4: X2 has 2 nodes, a fet needs 4 (d g s b)"

test read-13 {an unparseable parameter fails at its line} -body {
    ::isotau::spice::read [case garbled.spice] bad_value
} -returnCodes error -result "[case garbled.spice]:9: M2 parameter w: '0.6.5' is not a SPICE number"

test read-14 {an unparseable capacitor value fails at its line} -body {
    ::isotau::spice::read [case garbled.spice] bad_cap
} -returnCodes error -result "[case garbled.spice]:15: value of C1: 'ten' is not a SPICE number"

test read-15 {an M line whose model is neither nfet nor pfet fails} -body {
    ::isotau::spice::read [case garbled.spice] unknown_model
} -returnCodes error -result "[case garbled.spice]:20: model resistor_test of M2 is neither nfet nor pfet"

test read-16 {a continuation line is reported at the card's first line} -setup {
    set file [makeFile "* c\n.subckt cut A Y VPWR VGND VPB VNB\nM1 Y A VPWR VPB pfet_x\n+ w=1 l=\n.ends\n" cut.spice]
} -body {
    ::isotau::spice::read $file cut
} -cleanup {
    removeFile cut.spice
} -returnCodes error -result "[file join [temporaryDirectory] cut.spice]:3: M1 parameter l: '' is not a SPICE number"

# TEXT AND WRITE
test text-1 {the subcircuit's own text with continuations joined} -body {
    ::isotau::spice::text [case syntax.spice] second_cell
} -result ".subckt second_cell A Y VPWR VGND VPB VNB\nM1 Y A VPWR VPB pshort_pfet w=1 l=0.15\nM2 Y A VGND VNB nshort_nfet w=1meg l=2mil\n.ends\n"

test text-2 {the text reads back to the same netlist} -setup {
    set file [makeFile [::isotau::spice::text [case syntax.spice] first_cell] first.spice]
} -body {
    set again [::isotau::spice::read $file first_cell]
    set original [::isotau::spice::read [case syntax.spice] first_cell]
    list [expr {[dict get $again devices] eq [dict get $original devices]}] \
        [expr {[dict get $again caps] eq [dict get $original caps]}] [dict get $again ports]
} -cleanup {
    removeFile first.spice
} -result {1 1 {CLK IN VGND VNB VPB VPWR OUT}}

test write-1 {a written netlist reads back to the same devices} -body {
    set original [::isotau::spice::read [case syntax.spice] first_cell]
    set file [file join [temporaryDirectory] written.spice]
    ::isotau::spice::write $original $file
    set again [::isotau::spice::read $file first_cell]
    file delete $file
    list [expr {[dict get $again devices] eq [dict get $original devices]}] \
        [expr {[dict get $again caps] eq [dict get $original caps]}] \
        [expr {[dict get $again others] eq [dict get $original others]}]
} -result {1 1 1}

# KIT NETLIST
test kit-1 {dfxtp_1 from the kit: ports, 24 fets, values in microns} -body {
    set netlist [::isotau::spice::read [kit_netlist] sky130_fd_sc_hd__dfxtp_1]
    list [dict get $netlist ports] [llength [dict get $netlist devices]] \
        [dict get [device $netlist X9] params] [dict get [device $netlist X1] params] \
        [dict get [device $netlist X12] type] [dict get [device $netlist X0] d]
} -result {{CLK D VGND VNB VPB VPWR Q} 24 {w 1.0 l 0.15} {w 0.65 l 0.15} n a_891_413}

test kit-2 {the kit's dfxtp_1 text reads back equal} -setup {
    set file [makeFile [::isotau::spice::text [kit_netlist] sky130_fd_sc_hd__dfxtp_1] dfxtp_1.spice]
} -body {
    set again [::isotau::spice::read $file sky130_fd_sc_hd__dfxtp_1]
    set original [::isotau::spice::read [kit_netlist] sky130_fd_sc_hd__dfxtp_1]
    expr {[dict get $again devices] eq [dict get $original devices]}
} -cleanup {
    removeFile dfxtp_1.spice
} -result 1

cleanupTests
