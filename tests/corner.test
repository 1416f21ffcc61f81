package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
if {[lsearch $auto_path [file join $root lib]] < 0} {
    lappend auto_path [file join $root lib]
}
package require isotau::corner

set scratch [file join [temporaryDirectory] corner]
file delete -force $scratch
file mkdir [file join $scratch corners]
set kit_root $::env(PDK_ROOT)
set fake_root [file join $scratch pdk]
set fake_lib [file join $fake_root sky130A libs.ref sky130_fd_sc_hd lib]
file mkdir $fake_lib
set shipped_folder $isotau::corner::folder

proc corner_file {name text} {
    set channel [open [file join $::scratch corners $name.tcl] w]
    puts -nonewline $channel $text
    close $channel
}

proc fake_lib {name text} {
    set channel [open [file join $::fake_lib $name.lib] w]
    puts -nonewline $channel $text
    close $channel
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Run BODY with corners from the scratch folder and the fake kit
proc in_fake {body} {
    set isotau::corner::folder [file join $::scratch corners]
    set ::env(PDK_ROOT) $::fake_root
    try {
        uplevel 1 $body
    } finally {
        set isotau::corner::folder $::shipped_folder
        set ::env(PDK_ROOT) $::kit_root
    }
}

# LOADING

test corner-load-1 {the tt corner} -body {
    isotau::corner::load tt_025C_1v80
} -result {name tt_025C_1v80 section tt vdd 1.80 temp 25 liberty sky130_fd_sc_hd__tt_025C_1v80 unlike_kit {}}

test corner-load-2 {every corner file loads} -body {
    lmap name {ss_100C_1v60 ff_n40C_1v95 tt_025C_1v60} {
        set corner [isotau::corner::load $name]
        list [dict get $corner section] [dict get $corner vdd] [dict get $corner temp] [dict get $corner liberty] \
            [expr {[dict get $corner unlike_kit] ne ""}]
    }
} -result {{ss 1.60 100 sky130_fd_sc_hd__ss_100C_1v60 0} {ff 1.95 -40 sky130_fd_sc_hd__ff_n40C_1v95 0} {tt 1.60 25 {} 1}}

test corner-load-3 {unknown corner} -body {
    isotau::corner::load tt_999C_9v99
} -returnCodes error -match glob -result {corner: no corner tt_999C_9v99 (*/corners/tt_999C_9v99.tcl is missing)}

test corner-load-4 {missing key} -body {
    corner_file notemp "name notemp section tt vdd 1.8 liberty x unlike_kit {}"
    isotau::corner::load notemp [file join $scratch corners]
} -returnCodes error -match glob -result {corner: */notemp.tcl has no temp}

test corner-load-5 {not a dict} -body {
    corner_file odd "name odd section tt vdd 1.8 temp"
    isotau::corner::load odd [file join $scratch corners]
} -returnCodes error -match glob -result {corner: */odd.tcl is not a dict of keys and values}

test corner-load-6 {repeated key} -body {
    corner_file twice "name twice section tt vdd 1.8 vdd 1.6 temp 25 liberty x unlike_kit {}"
    isotau::corner::load twice [file join $scratch corners]
} -returnCodes error -match glob -result {corner: */twice.tcl repeats a key}

test corner-load-7 {unknown key} -body {
    corner_file typo "name typo section tt vdd 1.8 temp 25 liberty x unlike_kit {} tmep 25"
    isotau::corner::load typo [file join $scratch corners]
} -returnCodes error -match glob -result {corner: */typo.tcl has unknown key tmep}

test corner-load-8 {name that differs from the file} -body {
    corner_file other "name tt_025C_1v80 section tt vdd 1.8 temp 25 liberty x unlike_kit {}"
    isotau::corner::load other [file join $scratch corners]
} -returnCodes error -match glob -result {corner: */other.tcl names corner tt_025C_1v80, not other}

test corner-load-9 {supply that is not a number} -body {
    corner_file volts "name volts section tt vdd 1.8V temp 25 liberty x unlike_kit {}"
    isotau::corner::load volts [file join $scratch corners]
} -returnCodes error -match glob -result {corner: */volts.tcl vdd '1.8V' is not a number}

test corner-load-10 {unlike_kit without a header source} -body {
    corner_file alone "name alone section fs vdd 1.8 temp 25 liberty {} unlike_kit {no fs library}"
    isotau::corner::load alone [file join $scratch corners]
} -returnCodes error -match glob -result {corner: */alone.tcl sets unlike_kit but names no header_from corner}

test corner-load-11 {no liberty and no reason} -body {
    corner_file bare "name bare section tt vdd 1.8 temp 25 liberty {} unlike_kit {}"
    isotau::corner::load bare [file join $scratch corners]
} -returnCodes error -match glob -result {corner: */bare.tcl names no shipped liberty and gives no unlike_kit reason}

# LIBERTY PATH

test corner-path-1 {shipped liberty of tt} -body {
    set path [isotau::corner::liberty_path tt_025C_1v80]
    list [file tail $path] [file readable $path]
} -result {sky130_fd_sc_hd__tt_025C_1v80.lib 1}

test corner-path-2 {a corner without a shipped liberty} -body {
    isotau::corner::liberty_path tt_025C_1v60
} -returnCodes error -result {corner: tt_025C_1v60 has no shipped liberty (the kit ships no tt library at 1.60 V)}

test corner-path-3 {a shipped liberty that is missing} -body {
    corner_file gone "name gone section tt vdd 1.8 temp 25 liberty sky130_fd_sc_hd__gone unlike_kit {}"
    in_fake {isotau::corner::liberty_path gone}
} -returnCodes error -match glob -result {corner: liberty of gone is missing (*/sky130_fd_sc_hd__gone.lib)}

test corner-path-4 {PDK_ROOT not set} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    try {
        isotau::corner::liberty_path tt_025C_1v80
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -returnCodes error -result {PDK_ROOT is empty or unset; set it to the folder that holds sky130A}

test corner-path-5 {PDK_ROOT empty} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) ""
    try {
        isotau::corner::liberty_path tt_025C_1v80
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -returnCodes error -result {PDK_ROOT is empty or unset; set it to the folder that holds sky130A}

# HEADER

test corner-header-1 {tt header} -body {
    set header [isotau::corner::header tt_025C_1v80]
    list [dict get $header units] [dict get $header thresholds] [dict get $header slew_derate_from_library] \
        [dict get $header nom_process] [dict get $header nom_temperature] [dict get $header nom_voltage] \
        [dict get $header operating_conditions] [dict get $header voltage_map VPWR] [dict get $header voltage_map VGND]
} -result {{time_unit 1ns voltage_unit 1V current_unit 1mA leakage_power_unit 1nW pulling_resistance_unit 1kohm capacitive_load_unit {1 pf}} {input_threshold_pct_rise 50 input_threshold_pct_fall 50 output_threshold_pct_rise 50 output_threshold_pct_fall 50 slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80} 1 1 25 1.8 {name tt_025C_1v80 process 1 temperature 25 voltage 1.8 tree_type balanced_tree} 1.8 0}

test corner-header-2 {ss and ff headers} -body {
    lmap name {ss_100C_1v60 ff_n40C_1v95} {
        set header [isotau::corner::header $name]
        list [dict get $header nom_voltage] [dict get $header nom_temperature] \
            [dict get $header operating_conditions name] [dict get $header voltage_map VPWR]
    }
} -result {{1.6 100 ss_100C_1v60 1.6} {1.95 -40 ff_n40C_1v95 1.95}}

test corner-header-3 {a corner unlike the kit takes its neighbour's header at its own supply} -body {
    set header [isotau::corner::header tt_025C_1v60]
    list [dict get $header corner] [dict get $header header_from] [file tail [dict get $header source]] \
        [dict get $header unlike_kit] [dict get $header nom_voltage] [dict get $header nom_temperature] \
        [dict get $header operating_conditions] [dict get $header voltage_map VPWR] \
        [dict get $header voltage_map VGND] [dict get $header thresholds slew_upper_threshold_pct_rise]
} -result {tt_025C_1v60 tt_025C_1v80 sky130_fd_sc_hd__tt_025C_1v80.lib {the kit ships no tt library at 1.60 V} 1.6 25 {name tt_025C_1v60 process 1 temperature 25 voltage 1.6 tree_type balanced_tree} 1.6 0 80}

test corner-header-4 {corner file and shipped liberty disagree on the supply} -body {
    corner_file wrongvdd "name wrongvdd section tt vdd 1.70 temp 25 liberty sky130_fd_sc_hd__tt_025C_1v80 unlike_kit {}"
    set isotau::corner::folder [file join $scratch corners]
    try {
        isotau::corner::header wrongvdd
    } finally {
        set isotau::corner::folder $shipped_folder
    }
} -returnCodes error -match glob -result {corner: wrongvdd has vdd 1.70 but */sky130_fd_sc_hd__tt_025C_1v80.lib has nom_voltage 1.8}

# A written library stands in for a kit file here, so garbled copies can be made of it
set results [read_text [file join $root tests cases dfxtp_results.tcl]]
set written_header [isotau::corner::header tt_025C_1v80]
isotau::liberty::write_cell $results $written_header [file join $scratch written.lib]
set written [read_text [file join $scratch written.lib]]

test corner-header-5 {a header read back from a written library} -body {
    fake_lib fake_tt $written
    corner_file fake "name fake section tt vdd 1.8 temp 25 liberty fake_tt unlike_kit {}"
    set header [in_fake {isotau::corner::header fake}]
    set same {}
    foreach key {units thresholds slew_derate_from_library nom_process nom_temperature nom_voltage operating_conditions voltage_map} {
        lappend same [expr {[dict get $header $key] eq [dict get $written_header $key]}]
    }
    list [dict get $header library] $same
} -result {isotau_hd_tt_025C_1v80 {1 1 1 1 1 1 1 1}}

test corner-header-6 {a header without nom_voltage} -body {
    regsub {\n *nom_voltage : [^\n]*} $written "" text
    fake_lib no_nom $text
    corner_file nonom "name nonom section tt vdd 1.8 temp 25 liberty no_nom unlike_kit {}"
    in_fake {isotau::corner::header nonom}
} -returnCodes error -match glob -result {liberty: */no_nom.lib line 1: library has no nom_voltage}

test corner-header-7 {a header cut short} -body {
    fake_lib cut [string range $written 0 [string first "voltage_map" $written]+12]
    corner_file cut "name cut section tt vdd 1.8 temp 25 liberty cut unlike_kit {}"
    in_fake {isotau::corner::header cut}
} -returnCodes error -match glob -result {liberty: */cut.lib line 29: file ends inside the arguments of voltage_map}

test corner-header-8 {a neighbour that has no shipped liberty either} -body {
    corner_file middle "name middle section fs vdd 1.8 temp 25 liberty {} unlike_kit {no fs library} header_from fake"
    corner_file chain "name chain section sf vdd 1.8 temp 25 liberty {} unlike_kit {no sf library} header_from middle"
    in_fake {isotau::corner::header chain}
} -returnCodes error -result {corner: chain takes its header from middle, which has no shipped liberty either}

# GRID

test corner-grid-1 {tt dfxtp_1 index values by pin, related pin, timing type and table} -body {
    set grid [isotau::corner::grid tt_025C_1v80 sky130_fd_sc_hd__dfxtp_1]
    set delay [dict get $grid {Q CLK rising_edge cell_rise}]
    set setup [dict get $grid {D CLK setup_rising rise_constraint}]
    set pulse [dict get $grid {CLK CLK min_pulse_width rise_constraint}]
    list [lsort [dict keys $grid]] \
        [llength [dict get $delay index_1]] [lindex [dict get $delay index_1] 0] [lindex [dict get $delay index_1] end] \
        [llength [dict get $delay index_2]] [lindex [dict get $delay index_2] 0] [lindex [dict get $delay index_2] end] \
        [dict get $delay variables] [dict get $setup index_1] [dict get $setup index_2] \
        [dict get $setup violation_delay_degrade_pct] [dict get $pulse index_1] [dict exists $pulse index_2] \
        [dict exists $delay values]
} -result {{{CLK CLK min_pulse_width fall_constraint} {CLK CLK min_pulse_width rise_constraint} {D CLK hold_rising fall_constraint} {D CLK hold_rising rise_constraint} {D CLK setup_rising fall_constraint} {D CLK setup_rising rise_constraint} {Q CLK rising_edge cell_fall} {Q CLK rising_edge cell_rise} {Q CLK rising_edge fall_transition} {Q CLK rising_edge rise_transition}} 7 0.01 1.5 7 0.0005 0.162058 {input_net_transition total_output_net_capacitance} {0.01 0.5 1.5} {0.01 0.5 1.5} 10 {0.01 0.5 1.5} 0 0}

test corner-grid-2 {ss grid of the latch reaches its slow slews} -body {
    set grid [isotau::corner::grid ss_100C_1v60 sky130_fd_sc_hd__dlxtn_1]
    list [dict get $grid {Q GATE_N falling_edge cell_rise} index_1] [dict get $grid {D GATE_N setup_rising fall_constraint} index_2]
} -result {{0.01 0.0281727 0.0793701 0.223607 0.629961 1.77477 5} {0.01 2.5 5}}

test corner-grid-3 {a corner unlike the kit takes its neighbour's grid} -body {
    expr {[isotau::corner::grid tt_025C_1v60 sky130_fd_sc_hd__dfxtp_1] eq [isotau::corner::grid tt_025C_1v80 sky130_fd_sc_hd__dfxtp_1]}
} -result 1

test corner-grid-4 {a cell the kit lacks} -body {
    isotau::corner::grid tt_025C_1v80 sky130_fd_sc_hd__dfxtp_9
} -returnCodes error -match glob -result {liberty: */sky130_fd_sc_hd__tt_025C_1v80.lib has no cell sky130_fd_sc_hd__dfxtp_9}

test corner-grid-5 {grid read back from a written library} -body {
    set grid [in_fake {isotau::corner::grid fake sky130_fd_sc_hd__dfxtp_1}]
    list [dict get $grid {Q CLK rising_edge cell_fall} index_1] [dict get $grid {Q CLK rising_edge cell_fall} index_2] \
        [dict get $grid {D CLK hold_rising fall_constraint} index_1] [dict get $grid {CLK CLK min_pulse_width fall_constraint} index_1]
} -result {{0.01 0.1 1} {0.001 0.01 0.1} {0.01 0.5} {0.01 0.5 1.5}}

test corner-grid-6 {a template whose axes are swapped} -body {
    set text [string map {"variable_1 : input_net_transition;" "variable_1 : total_output_net_capacitance;"
        "variable_2 : total_output_net_capacitance;" "variable_2 : input_net_transition;"} $written]
    fake_lib swapped $text
    corner_file swapped "name swapped section tt vdd 1.8 temp 25 liberty swapped unlike_kit {}"
    in_fake {isotau::corner::grid swapped sky130_fd_sc_hd__dfxtp_1}
} -returnCodes error -match glob -result {corner: */swapped.lib line *: template isotau_delay_3x3 has variable_1 total_output_net_capacitance, where cell_rise needs input_net_transition}

test corner-grid-7 {a table that names a missing template} -body {
    fake_lib notemplate [string map {{cell_fall ("isotau_delay_3x3")} {cell_fall ("isotau_delay_9x9")}} $written]
    corner_file notemplate "name notemplate section tt vdd 1.8 temp 25 liberty notemplate unlike_kit {}"
    in_fake {isotau::corner::grid notemplate sky130_fd_sc_hd__dfxtp_1}
} -returnCodes error -match glob -result {corner: */notemplate.lib line *: cell_fall uses template 'isotau_delay_9x9', found 0 times in the header}

test corner-grid-8 {a cell cut short} -body {
    fake_lib cutcell [string range $written 0 [string first "cell_fall" $written]+40]
    corner_file cutcell "name cutcell section tt vdd 1.8 temp 25 liberty cutcell unlike_kit {}"
    in_fake {isotau::corner::grid cutcell sky130_fd_sc_hd__dfxtp_1}
} -returnCodes error -match glob -result {liberty: */cutcell.lib line *: file ends inside cell_fall *}

file delete -force $scratch
cleanupTests
