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


# MODEL CARDS
# nokit_models is a made-up model library: wrappers, bins and includes in
# folders of their own, and a section ss that must not be read.
set nokit_models [case [file join nokit_models models.lib.spice]]

proc nokit_read {cell} {
    ::isotau::spice::read [case nokit_cells.spice] $cell
}

proc typed {netlist} {
    lmap device [dict get $netlist devices] {
        list [dict get $device name] [dict get $device type] \
            [dict get $device d] [dict get $device g] [dict get $device s] [dict get $device b]
    }
}

proc nokit_library {name text} {
    set ::isotau::spice::model_file [makeFile $text $name]
}

foreach {name setup} {
    nokit {set ::isotau::spice::model_file $::nokit_models}
    kit {set ::isotau::spice::model_file ""}
} {
    set models_$name $setup
}
set models_reset {set ::isotau::spice::model_file ""}

test model-1 {a wrapper is typed by its primitive's bins, its terminals taken through its ports} -setup $models_nokit -body {
    set netlist [nokit_read nokit_inverter]
    list [typed $netlist] [dict get $netlist guessed]
} -cleanup $models_reset -result {{{X1 p Y A VPWR VPB} {X2 n Y A VGND VNB}} {}}

test model-2 {a wrapper of a wrapper, and an M line on a global model card} -setup $models_nokit -body {
    set netlist [nokit_read nokit_nested]
    list [typed $netlist] [dict get $netlist guessed]
} -cleanup $models_reset -result {{{X1 p Y A VPWR VPB} {X2 n Y A VGND VNB} {M3 n Y A VGND VNB}} {}}

test model-3 {includes are taken relative to the file that names them, and only the tt section is read} -setup $models_nokit -body {
    set folder [file dirname $nokit_models]
    lmap file [::isotau::spice::model_files] {
        string range $file [string length $folder]+1 end
    }
} -cleanup $models_reset -result {models.lib.spice fets/wrappers.spice cards/pmos.spice fets/passive.spice}

test model-4 {a model card inside another wrapper is not seen} -setup $models_nokit -body {
    nokit_read nokit_stranger
} -cleanup $models_reset -returnCodes error -result "[case nokit_cells.spice]:15: X2: model nokit_nfet_stranger resolves to no primitive (M1 at [case nokit_models/fets/wrappers.spice]:30 names model nokit_n_model, which has no card)"

test model-5 {bins that disagree stop the reader, nmos first} -setup $models_nokit -body {
    nokit_read nokit_split_np
} -cleanup $models_reset -returnCodes error -result "[case nokit_cells.spice]:20: X2: model nokit_split_np resolves to no primitive (the bins of nokit_split_np_model disagree: nokit_split_np_model.0 at [case nokit_models/fets/wrappers.spice]:53 is nmos, nokit_split_np_model.1 at [case nokit_models/fets/wrappers.spice]:54 is pmos)"

test model-6 {bins that disagree stop the reader, pmos first} -setup $models_nokit -body {
    nokit_read nokit_split_pn
} -cleanup $models_reset -returnCodes error -result "[case nokit_cells.spice]:25: X2: model nokit_split_pn resolves to no primitive (the bins of nokit_split_pn_model disagree: nokit_split_pn_model.0 at [case nokit_models/fets/wrappers.spice]:55 is pmos, nokit_split_pn_model.1 at [case nokit_models/fets/wrappers.spice]:56 is nmos)"

test model-7 {a wrapper with two primitive elements stops the reader, one past the one allowed} -setup $models_nokit -body {
    nokit_read nokit_pair
} -cleanup $models_reset -returnCodes error -result "[case nokit_cells.spice]:30: X2: model nokit_pair resolves to no primitive (subcircuit nokit_pair at [case nokit_models/fets/wrappers.spice]:42 holds 2 primitive elements, not one)"

test model-8 {nokit_mystery reaches no primitive: the reader stops naming the line, the device and the model} -setup $models_nokit -body {
    nokit_read nokit_mystery_cell
} -cleanup $models_reset -returnCodes error -result "[case nokit_cells.spice]:35: X2: model nokit_mystery resolves to no primitive (M1 at [case nokit_models/fets/wrappers.spice]:49 names model nokit_mystery_model, which has no card)"

test model-9 {resistor, capacitor and diode wrappers are kept beside the fets} -setup $models_nokit -body {
    set netlist [nokit_read nokit_passive]
    list [typed $netlist] [dict get $netlist others]
} -cleanup $models_reset -result {{{X1 p mid A VPWR VPB} {X2 n mid A VGND VNB}} {{kind r name XR3 a mid b Y model nokit_res params {mult 2.0}} {kind c name XC4 a Y b VGND model nokit_cap params {}} {name XD5 kind d nodes {VNB Y} model nokit_diode params {}}}}

test model-9.1 {resistor, capacitor and diode wrappers read back from a written netlist} -setup $models_nokit -body {
    set original [nokit_read nokit_passive]
    set file [file join [temporaryDirectory] passive.spice]
    ::isotau::spice::write $original $file
    set again [::isotau::spice::read $file nokit_passive]
    file delete $file
    expr {[dict get $again others] eq [dict get $original others]}
} -cleanup $models_reset -result 1

test model-10 {a cell of the same file is flattened, its names under the instance and its ports on the instance's nodes} -setup $models_nokit -body {
    set netlist [nokit_read nokit_buffer]
    list [typed $netlist] [dict get $netlist lines]
} -cleanup $models_reset -result {{{Xfirst/X1 p mid A VPWR VPB} {Xfirst/X2 n mid A VGND VNB} {Xsecond/X1 p Y mid VPWR VPB} {Xsecond/X2 n Y mid VGND VNB}} {Xfirst 47 Xfirst/X1 47 Xfirst/X2 47 Xsecond 48 Xsecond/X1 48 Xsecond/X2 48}}

test model-11 {a cell whose elements all reach nothing stops at the first, not as a cell without transistors} -setup $models_nokit -body {
    nokit_read nokit_unknown
} -cleanup $models_reset -returnCodes error -result "[case nokit_cells.spice]:52: X1: model nokit_unknown_p resolves to no primitive (no subcircuit or model card of that name in the tt section, the netlist or the kit's cells)"

test model-12 {an X element that names a model card stops} -setup $models_nokit -body {
    nokit_read nokit_card_call
} -cleanup $models_reset -returnCodes error -result "[case nokit_cells.spice]:58: X2: model nokit_global_n resolves to no primitive (it is a model card, and an X element calls a subcircuit)"

test model-13 {a cell that calls itself stops} -setup $models_nokit -body {
    nokit_read nokit_self
} -cleanup $models_reset -returnCodes error -result "[case nokit_cells.spice]:62: Xinner calls nokit_self inside itself"

test model-14 {the library is read once a process: a second read needs none of its files} -setup {
    set copy [file join [temporaryDirectory] nokit_models_copy]
    file delete -force $copy
    file copy [file dirname $nokit_models] $copy
    set ::isotau::spice::model_file [file join $copy models.lib.spice]
} -body {
    set first [typed [nokit_read nokit_inverter]]
    file delete -force $copy
    expr {[typed [nokit_read nokit_inverter]] eq $first}
} -cleanup {
    file delete -force $copy
    set ::isotau::spice::model_file ""
} -result 1

test model-15 {a missing model library fails} -setup {
    set ::isotau::spice::model_file [file join [temporaryDirectory] no_such.lib.spice]
} -body {
    nokit_read nokit_inverter
} -cleanup $models_reset -returnCodes error -result "model library file not found: [file join [temporaryDirectory] no_such.lib.spice]"

test model-16 {a model library without a tt section fails} -setup {
    nokit_library only_ss.lib.spice ".lib ss\n.model nokit_n.0 nmos\n.endl ss\n"
} -body {
    nokit_read nokit_inverter
} -cleanup {
    removeFile only_ss.lib.spice
    set ::isotau::spice::model_file ""
} -returnCodes error -result "section tt not found in [file join [temporaryDirectory] only_ss.lib.spice]"

test model-17 {an include of a missing file fails naming the including file and line} -setup {
    nokit_library gone.lib.spice "* models\n.lib tt\n.include gone.spice\n.endl tt\n"
} -body {
    nokit_read nokit_inverter
} -cleanup {
    removeFile gone.lib.spice
    set ::isotau::spice::model_file ""
} -returnCodes error -result "model library file not found: [file join [temporaryDirectory] gone.spice] (included from [file join [temporaryDirectory] gone.lib.spice] line 3)"

test model-18 {a model card without a type fails} -setup {
    nokit_library untyped.lib.spice ".lib tt\n.model nokit_untyped\n.endl tt\n"
} -body {
    nokit_read nokit_inverter
} -cleanup {
    removeFile untyped.lib.spice
    set ::isotau::spice::model_file ""
} -returnCodes error -result "[file join [temporaryDirectory] untyped.lib.spice]:2: .model card without a name and type"

test model-19 {a bin of a type that discovery does not use fails} -setup {
    nokit_library bipolar.lib.spice ".lib tt\n.subckt nokit_pfet d g s b\nM1 d g s b nokit_q\n.ends\n.model nokit_q.0 pmos\n.model nokit_q.1 npn\n.endl tt\n"
} -body {
    nokit_read nokit_inverter
} -cleanup {
    removeFile bipolar.lib.spice
    set ::isotau::spice::model_file ""
} -returnCodes error -result "[case nokit_cells.spice]:3: X1: model nokit_pfet resolves to no primitive (model card nokit_q.1 at [file join [temporaryDirectory] bipolar.lib.spice]:6 has type npn, which is no nmos, pmos, r, c or d)"

# KIT MODEL CARDS
test kit-3 {dfxtp_1: every fet typed from the kit's cards, special_nfet through the relative include of corners/tt.spice} -body {
    set netlist [::isotau::spice::read [kit_netlist] sky130_fd_sc_hd__dfxtp_1]
    set types {}
    foreach device [dict get $netlist devices] {
        dict lappend types [dict get $device model] [dict get $device type]
    }
    set special [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_pr spice sky130_fd_pr__special_nfet_01v8__tt.pm3.spice]
    list [dict map {model list} $types {lsort -unique $list}] [dict get $netlist guessed] \
        [expr {[file normalize $special] in [::isotau::spice::model_files]}]
} -result {{sky130_fd_pr__pfet_01v8_hvt p sky130_fd_pr__nfet_01v8 n sky130_fd_pr__special_nfet_01v8 n} {} 1}

test kit-4 {conb_1 and diode_2 hold no transistor; their resistor and diode are typed from their cards} -body {
    set found {}
    foreach cell {conb_1 diode_2} {
        lappend found [catch {::isotau::spice::read [kit_netlist] sky130_fd_sc_hd__$cell} message] \
            [regsub {^.*:[0-9]+: } $message ""]
    }
    lappend found [dict get [::isotau::spice::Device sky130_fd_pr__res_generic_po] kind] \
        [dict get [::isotau::spice::Device sky130_fd_pr__diode_pw2nd_05v5] kind]
} -result {1 {subcircuit sky130_fd_sc_hd__conb_1 has no transistors} 1 {subcircuit sky130_fd_sc_hd__diode_2 has no transistors} r d}

test kit-5 {macro_sparecell alone in its file: its kit cells are flattened from the kit} -setup {
    set file [makeFile [::isotau::spice::text [kit_netlist] sky130_fd_sc_hd__macro_sparecell] sparecell.spice]
} -body {
    set netlist [::isotau::spice::read $file sky130_fd_sc_hd__macro_sparecell]
    set first [lindex [dict get $netlist devices] 0]
    list [llength [dict get $netlist devices]] [lsort -unique [lmap device [dict get $netlist devices] {dict get $device type}]] \
        [dict get $first name] [dict get $first d] [dict get $first g] [dict get $first s] \
        [lmap other [dict get $netlist others] {list [dict get $other name] [dict get $other a] [dict get $other b]}] \
        [dict get $netlist guessed]
} -cleanup {
    removeFile sparecell.spice
} -result {40 {n p} Xsky130_fd_sc_hd__nand2_2_1/X0 sky130_fd_sc_hd__nor2_2_1/B LO Xsky130_fd_sc_hd__nand2_2_1/a_27_47 {{Xsky130_fd_sc_hd__conb_1_0/XR0 VGND LO} {Xsky130_fd_sc_hd__conb_1_0/XR1 sky130_fd_sc_hd__conb_1_0/HI VPWR}} {}}

test kit-6 {a kit device on nokit_mystery is kept as an element that reaches nothing, with its line} -setup {
    set text [::isotau::spice::text [kit_netlist] sky130_fd_sc_hd__dfxtp_1]
    if {![regsub -line {^(X5 .*) sky130_fd_pr__\S+} $text {\1 nokit_mystery} changed]} {
        error "no device X5 in dfxtp_1"
    }
    set file [makeFile $changed mystery.spice]
} -body {
    set netlist [::isotau::spice::read $file sky130_fd_sc_hd__dfxtp_1]
    set other [lindex [dict get $netlist others] 0]
    list [llength [dict get $netlist devices]] [dict get $other name] [dict get $other kind] \
        [dict get $other model] [dict get $netlist lines X5]
} -cleanup {
    removeFile mystery.spice
} -result {23 X5 x nokit_mystery 7}

cleanupTests
