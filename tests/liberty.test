package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
if {[lsearch $auto_path [file join $root lib]] < 0} {
    lappend auto_path [file join $root lib]
}
package require isotau::liberty

set cases [file join $root tests cases]
set scratch [file join [temporaryDirectory] liberty]
file delete -force $scratch
file mkdir $scratch

proc read_case {name} {
    set channel [open [file join $::cases $name] r]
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

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Header as corner::header gives it, written out so this suite needs no kit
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
set results [read_case dfxtp_results.tcl]

proc statement {body name} {
    foreach statement $body {
        if {[dict get $statement name] eq $name} {
            return $statement
        }
    }
    error "no $name"
}

proc timing_key {entry} {
    return [list [dict get $entry pin] [dict get $entry related_pin] [dict get $entry timing_type]]
}

proc same_numbers {a b} {
    set a [concat {*}$a]
    set b [concat {*}$b]
    if {[llength $a] != [llength $b]} {
        return 0
    }
    foreach x $a y $b {
        if {$x != $y} {
            return 0
        }
    }
    return 1
}

# PARSING

test liberty-parse-1 {simple, complex and group statements keep raw values} -body {
    set parsed [isotau::liberty::parse_text {library (demo) {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell ("inv") { area : 2.5; }
}}]
    set library [lindex $parsed 0]
    list [llength $parsed] [dict get $library name] [dict get $library args] \
        [dict get [statement [dict get $library body] time_unit] value] \
        [isotau::liberty::attribute $library time_unit] \
        [isotau::liberty::complex_values $library capacitive_load_unit] \
        [isotau::liberty::attribute [lindex [isotau::liberty::groups $library cell inv] 0] area]
} -result {1 library demo {"1ns"} 1ns {{1 pf}} 2.5}

test liberty-parse-2 {comments, continuations and line numbers} -body {
    set parsed [isotau::liberty::parse_text "library (demo) \{\n/* two\nlines */\n  values (\"1, 2\", \\\n  \"3, 4\");\n  area : 1;\n\}\n"]
    set body [dict get [lindex $parsed 0] body]
    list [dict get [statement $body values] line] [dict get [statement $body values] args] \
        [dict get [statement $body area] line]
} -result {4 {{"1, 2"} {"3, 4"}} 6}

test liberty-parse-3 {define and a missing semicolon at the end of a line} -body {
    set parsed [isotau::liberty::parse_text "library (demo) \{\n  define (tau, timing, float);\n  area : 1\n  name : x;\n\}"]
    set library [lindex $parsed 0]
    list [isotau::liberty::complex_values $library define] [isotau::liberty::attribute $library area] \
        [isotau::liberty::attribute $library name]
} -result {{{tau timing float}} 1 x}

test liberty-parse-4 {escaped quote and a string over two lines keep the line count} -body {
    set parsed [isotau::liberty::parse_text "library (demo) \{\n  note : \"say \\\"hi\\\"\";\n  table : \"a, \\\n b\";\n  area : 1;\n\}"]
    set body [dict get [lindex $parsed 0] body]
    list [dict get [statement $body note] value] [dict get [statement $body area] line]
} -result {{"say \"hi\""} 5}

test liberty-parse-5 {a comment mark inside a string is text} -body {
    set parsed [isotau::liberty::parse_text "library (demo) \{\n  note : \"a /* b\";\n  /* real */ area : 1;\n\}"]
    set library [lindex $parsed 0]
    list [isotau::liberty::attribute $library note] [isotau::liberty::attribute $library area]
} -result {{a /* b} 1}

test liberty-parse-6 {a case file parses with both cells} -body {
    set library [lindex [isotau::liberty::parse [file join $cases two_cells.lib]] 0]
    lmap cell [isotau::liberty::groups $library cell] {isotau::liberty::unquote [lindex [dict get $cell args] 0]}
} -result {first_cell second_cell}

test liberty-parse-7 {quick and escaped-quote paths read comments and lines alike} -body {
    set text "library (demo) \{\n  note : \"a \\\"q\\\" /* not */\";\n  /* two\n lines */ b : 1;\n  c : 2;\n\}"
    set plain [string map {"\\\"q\\\"" q} $text]
    lmap source [list $text $plain] {
        lmap statement [dict get [lindex [isotau::liberty::parse_text $source] 0] body] {
            list [dict get $statement name] [dict get $statement line]
        }
    }
} -result {{{note 2} {b 4} {c 5}} {{note 2} {b 4} {c 5}}}

# GARBLED INPUT

test liberty-garbled-1 {unbalanced closing brace names its line} -body {
    isotau::liberty::parse_text "library (demo) \{\n  area : 1;\n\}\n\}\n" demo.lib
} -returnCodes error -result "liberty: demo.lib line 4: unbalanced '\}'"

test liberty-garbled-2 {truncated file names the open group} -body {
    isotau::liberty::parse_text "library (demo) \{\n  cell (a) \{\n    area : 1;\n" cut.lib
} -returnCodes error -match glob -result {liberty: cut.lib line 4: file ends inside cell (a) opened at line 2}

test liberty-garbled-3 {unterminated string names its line} -body {
    isotau::liberty::parse_text "library (demo) \{\n  a : 1;\n  b : \"open;\n\}\n" quote.lib
} -returnCodes error -result {liberty: quote.lib line 3: unterminated string}

test liberty-garbled-4 {unterminated comment names its line} -body {
    isotau::liberty::parse_text "library (demo) \{\n\n  /* open\n\}\n" comment.lib
} -returnCodes error -result {liberty: comment.lib line 3: unterminated comment}

test liberty-garbled-5 {attribute without a value} -body {
    isotau::liberty::parse_text "library (demo) \{\n  area : ;\n\}" empty.lib
} -returnCodes error -result {liberty: empty.lib line 2: attribute area has no value}

test liberty-garbled-6 {a word without colon or parenthesis} -body {
    isotau::liberty::parse_text "library (demo) \{\n  area 1;\n\}" word.lib
} -returnCodes error -result {liberty: word.lib line 2: expected ':' or '(' after 'area', found '1'}

test liberty-garbled-7 {missing file} -body {
    isotau::liberty::parse [file join $scratch none.lib]
} -returnCodes error -match glob -result {liberty: cannot read */none.lib}

test liberty-garbled-8 {truncated last cell is found by cell_group} -body {
    set text [read_case two_cells.lib]
    set path [write_text cut.lib [string range $text 0 [string last "pin (B)" $text]+8]]
    isotau::liberty::cell_group $path second_cell
} -returnCodes error -match glob -result {liberty: */cut.lib line 38: file ends inside pin (B) opened at line 38}

test liberty-garbled-9 {extra brace inside a middle cell} -body {
    set text [string map {"area : 1.5;" "area : 1.5; \}"} [read_case two_cells.lib]]
    isotau::liberty::cell_group [write_text brace.lib $text] first_cell
} -returnCodes error -match glob -result "liberty: */brace.lib line 35: unbalanced '\}'"

# HEADER AND ONE CELL

test liberty-header-1 {header holds what precedes the first cell} -body {
    set library [isotau::liberty::header [file join $cases two_cells.lib]]
    list [isotau::liberty::attribute $library nom_voltage] [llength [isotau::liberty::groups $library cell]] \
        [llength [isotau::liberty::groups $library lu_table_template delay_2x2]]
} -result {1.8 0 1}

test liberty-cell-1 {a middle cell with its line} -body {
    set cell [isotau::liberty::cell_group [file join $cases two_cells.lib] first_cell]
    set pin [lindex [isotau::liberty::groups $cell pin Y] 0]
    set timing [lindex [isotau::liberty::groups $pin timing] 0]
    set table [lindex [isotau::liberty::groups $timing cell_rise] 0]
    list [dict get $cell line] [isotau::liberty::attribute $cell area] [dict get $table line] \
        [isotau::liberty::complex_values $table values]
} -result {16 1.5 27 {{{1.0, 2.0} {3.0, 4.0}}}}

test liberty-cell-2 {the last cell, before the library's closing brace} -body {
    set cell [isotau::liberty::cell_group [file join $cases two_cells.lib] second_cell]
    list [dict get $cell line] [isotau::liberty::attribute $cell area]
} -result {36 3.25}

test liberty-cell-3 {a cell that is not there} -body {
    isotau::liberty::cell_group [file join $cases two_cells.lib] third_cell
} -returnCodes error -match glob -result {liberty: */two_cells.lib has no cell third_cell}

test liberty-cell-4 {a cell given twice} -body {
    set text [string map {second_cell first_cell} [read_case two_cells.lib]]
    isotau::liberty::cell_group [write_text twice.lib $text] first_cell
} -returnCodes error -match glob -result {liberty: */twice.lib has cell first_cell 2 times}

test liberty-kit-1 {kit header and one cell by text search} -body {
    set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    set library [isotau::liberty::header $path]
    set cell [isotau::liberty::cell_group $path sky130_fd_sc_hd__dfxtp_1]
    list [isotau::liberty::attribute $library time_unit] [isotau::liberty::attribute $library nom_voltage] \
        [lmap pin [isotau::liberty::groups $cell pin] {isotau::liberty::unquote [lindex [dict get $pin args] 0]}]
} -result {1ns 1.8000000000 {CLK D Q}}

# WRITING

test liberty-write-1 {header, run comment and library name} -body {
    set path [isotau::liberty::write_cell $results $header [file join $scratch dfxtp.lib]]
    set library [lindex [isotau::liberty::parse $path] 0]
    set text [read_text $path]
    list [dict get $library args] [isotau::liberty::attribute $library delay_model] \
        [isotau::liberty::attribute $library time_unit] [isotau::liberty::attribute $library leakage_power_unit] \
        [isotau::liberty::complex_values $library capacitive_load_unit] \
        [isotau::liberty::attribute $library slew_upper_threshold_pct_fall] \
        [isotau::liberty::attribute $library slew_derate_from_library] \
        [isotau::liberty::attribute $library nom_voltage] \
        [isotau::liberty::attribute [lindex [isotau::liberty::groups $library operating_conditions] 0] temperature] \
        [isotau::liberty::complex_values $library voltage_map] \
        [regexp {/\* isotau run: tests/cases/dfxtp_results.tcl, made-up test numbers \*/} $text] \
        [regexp {\m(Mon|Tue|Wed|Thu|Fri|Sat|Sun|date)\M|\m(19|20)[0-9][0-9][-/]} $text]
} -result {{{"isotau_hd_tt_025C_1v80"}} table_lookup 1ns 1nW {{1 pf}} 80 1 1.8 25 {{VGND 0} {VNB 0} {VPB 1.8} {VPWR 1.8}} 1 0}

test liberty-write-2 {a rebuild writes the same bytes} -body {
    set first [read_text [isotau::liberty::write_cell $results $header [file join $scratch first.lib]]]
    set second [read_text [isotau::liberty::write_cell $results $header [file join $scratch second.lib]]]
    expr {$first eq $second}
} -result 1

test liberty-write-3 {one template for each table shape} -body {
    set library [lindex [isotau::liberty::parse [file join $scratch dfxtp.lib]] 0]
    lmap template [isotau::liberty::groups $library lu_table_template] {
        list [isotau::liberty::unquote [lindex [dict get $template args] 0]] \
            [isotau::liberty::attribute $template variable_1] \
            [lindex [isotau::liberty::complex_values $template index_1] 0 0]
    }
} -result {{isotau_constraint_2x3 related_pin_transition {1, 2}} {isotau_constraint_3 related_pin_transition {1, 2, 3}} {isotau_delay_3x3 input_net_transition {1, 2, 3}}}

test liberty-write-4 {tables read back equal the written results} -body {
    set back [isotau::liberty::tables [file join $scratch dfxtp.lib] sky130_fd_sc_hd__dfxtp_1]
    set problems {}
    foreach entry [dict get $results timing] {
        set match {}
        foreach candidate $back {
            if {[timing_key $candidate] eq [timing_key $entry]} {
                set match $candidate
            }
        }
        if {$match eq ""} {
            lappend problems "missing [timing_key $entry]"
            continue
        }
        dict for {name table} [dict get $entry tables] {
            dict for {key values} $table {
                if {![same_numbers $values [dict get $match tables $name $key]]} {
                    lappend problems "[timing_key $entry] $name $key"
                }
            }
        }
        # attributes are given in seconds and written in the library's 1ns
        if {[dict exists $entry attributes] &&
                ![same_numbers [lmap value [dict values [dict get $entry attributes]] {format %.10g [expr {$value / 1e-9}]}] \
                    [dict values [dict get $match attributes]]]} {
            lappend problems "[timing_key $entry] attributes"
        }
    }
    list [llength $back] $problems
} -result {4 {}}

test liberty-write-5 {pins, leakage and the ff group} -body {
    set cell [isotau::liberty::cell_group [file join $scratch dfxtp.lib] sky130_fd_sc_hd__dfxtp_1]
    set clock [lindex [isotau::liberty::groups $cell pin CLK] 0]
    set leakage [isotau::liberty::groups $cell leakage_power]
    set ff [lindex [isotau::liberty::groups $cell ff] 0]
    list [isotau::liberty::attribute $cell area] [isotau::liberty::attribute $cell cell_leakage_power] \
        [isotau::liberty::attribute $clock clock] [isotau::liberty::attribute $clock rise_capacitance] \
        [llength $leakage] [isotau::liberty::attribute [lindex $leakage 0] when] \
        [dict get $ff args] [isotau::liberty::attribute $ff next_state] \
        [lmap pin [isotau::liberty::groups $cell pg_pin] {isotau::liberty::attribute $pin voltage_name}]
} -result {20.0192 0.008475 true 0.0022 4 CLK&D&!Q {{"IQ"} {"IQ_N"}} D {VGND VNB VPB VPWR}}

test liberty-write-6 {numbers keep ten digits} -body {
    set changed $results
    dict set changed area 20.01923456789
    isotau::liberty::write_cell $changed $header [file join $scratch digits.lib]
    isotau::liberty::attribute [isotau::liberty::cell_group [file join $scratch digits.lib] sky130_fd_sc_hd__dfxtp_1] area
} -result 20.01923457

test liberty-write-7 {unlike kit reason goes into a comment} -body {
    set changed $header
    dict set changed unlike_kit {no kit library at 1.60 V}
    isotau::liberty::write_cell $results $changed [file join $scratch unlike.lib]
    regexp {/\* isotau unlike_kit: no kit library at 1.60 V \*/} [read_text [file join $scratch unlike.lib]]
} -result 1

test liberty-write-12 {a recovery group with its release table alone reads back} -body {
    set changed $results
    dict lappend changed timing [dict create pin RESET_B related_pin CLK timing_type recovery_rising \
        tables [dict create rise_constraint [dict create index_1 {0.01 0.5 1.5} index_2 {0.01 0.5 1.5} \
            values {{-0.183 -0.051 0.361} {-0.317 -0.207 0.159} {-0.416 -0.318 0.024}}]]]
    dict set changed pins RESET_B [dict get $changed pins D]
    set path [isotau::liberty::write_cell $changed $header [file join $scratch recovery.lib]]
    set found {}
    foreach entry [isotau::liberty::tables $path sky130_fd_sc_hd__dfxtp_1] {
        if {[dict get $entry timing_type] eq "recovery_rising"} {
            lappend found [dict get $entry pin] [dict get $entry related_pin] [lsort [dict keys [dict get $entry tables]]] \
                [dict get $entry tables rise_constraint values]
        }
    }
    return $found
} -result {RESET_B CLK rise_constraint {{-0.183 -0.051 0.361} {-0.317 -0.207 0.159} {-0.416 -0.318 0.024}}}

test liberty-write-13 {a timing group carries its side-state comments and still reads back} -body {
    set changed $results
    set timing [dict get $changed timing]
    set entry [lindex $timing 0]
    dict set entry comments {{rise_constraint: side state D=1 written} {fall_constraint: side state D=0 written}}
    lset timing 0 $entry
    dict set changed timing $timing
    set path [isotau::liberty::write_cell $changed $header [file join $scratch comments.lib]]
    set text [read_text $path]
    list [regexp {\n +/\* rise_constraint: side state D=1 written \*/\n +/\* fall_constraint: side state D=0 written \*/\n} $text] \
        [llength [isotau::liberty::tables $path sky130_fd_sc_hd__dfxtp_1]]
} -result [list 1 [llength [dict get $results timing]]]

test liberty-write-14 {a comment that would end the comment fails} -body {
    set changed $results
    set timing [dict get $changed timing]
    set entry [lindex $timing 0]
    dict set entry comments {{state */ D=1}}
    lset timing 0 $entry
    dict set changed timing $timing
    isotau::liberty::write_cell $changed $header [file join $scratch bad_comment.lib]
} -returnCodes error -result {liberty: 'state */ D=1' cannot go into a comment}

proc broken_timing {index table key value} {
    set changed $::results
    set timing [dict get $changed timing]
    set entry [lindex $timing $index]
    dict set entry tables $table $key $value
    lset timing $index $entry
    dict set changed timing $timing
    return $changed
}

test liberty-write-8 {row count against index_1} -body {
    isotau::liberty::write_cell [broken_timing 0 cell_rise values {{1 2 3} {4 5 6}}] $header [file join $scratch bad.lib]
} -returnCodes error -result {liberty: cell sky130_fd_sc_hd__dfxtp_1 timing Q CLK rising_edge cell_rise has 2 rows for 3 index_1 values}

test liberty-write-9 {row length against index_2} -body {
    isotau::liberty::write_cell [broken_timing 0 cell_rise values {{1 2 3} {4 5} {7 8 9}}] $header [file join $scratch bad.lib]
} -returnCodes error -result {liberty: cell sky130_fd_sc_hd__dfxtp_1 timing Q CLK rising_edge cell_rise has a row of 2 values for 3 index_2 values}

test liberty-write-10 {index that does not rise} -body {
    isotau::liberty::write_cell [broken_timing 0 cell_rise index_2 {0.001 0.1 0.01}] $header [file join $scratch bad.lib]
} -returnCodes error -result {liberty: cell sky130_fd_sc_hd__dfxtp_1 timing Q CLK rising_edge cell_rise index_2 does not rise at 0.01}

test liberty-write-11 {a value that is not a number} -body {
    isotau::liberty::write_cell [broken_timing 0 cell_rise values {{1 2 3} {4 nan 6} {7 8 9}}] $header [file join $scratch bad.lib]
} -returnCodes error -result {liberty: cell sky130_fd_sc_hd__dfxtp_1 timing Q CLK rising_edge cell_rise value 'nan' is not a finite number}

test liberty-write-12 {a table name the writer does not know} -body {
    isotau::liberty::write_cell [broken_timing 0 cell_rize values {{1}}] $header [file join $scratch bad.lib]
} -returnCodes error -result {liberty: cell sky130_fd_sc_hd__dfxtp_1 timing Q CLK rising_edge: table cell_rize is not one the writer knows}

test liberty-write-13 {a pin attribute that is not Liberty's} -body {
    set changed $results
    dict set changed pins D capacitence 0.001
    isotau::liberty::write_cell $changed $header [file join $scratch bad.lib]
} -returnCodes error -result {liberty: cell sky130_fd_sc_hd__dfxtp_1 pin D has capacitence, which the writer does not know}

test liberty-write-14 {timing on a pin the cell lacks} -body {
    set changed $results
    dict set changed timing [list {pin QN related_pin CLK timing_type rising_edge tables {}}]
    isotau::liberty::write_cell $changed $header [file join $scratch bad.lib]
} -returnCodes error -result {liberty: cell sky130_fd_sc_hd__dfxtp_1 has a timing group on pin QN, which is not among its pins}

test liberty-write-15 {results and header of different corners} -body {
    set changed $header
    dict set changed corner ss_100C_1v60
    isotau::liberty::write_cell $results $changed [file join $scratch bad.lib]
} -returnCodes error -result {liberty: results are for corner tt_025C_1v80 and the header for ss_100C_1v60}

test liberty-write-16 {no run named} -body {
    isotau::liberty::write_cell [dict remove $results run] $header [file join $scratch bad.lib]
} -returnCodes error -result {liberty: neither the results nor the header name the run}

test liberty-write-17 {power pin voltage missing from the voltage_map} -body {
    set changed $header
    dict set changed voltage_map {VGND 0 VPWR 1.8}
    isotau::liberty::write_cell $results $changed [file join $scratch bad.lib]
} -returnCodes error -result {liberty: cell sky130_fd_sc_hd__dfxtp_1 pg_pin VNB names voltage VNB, which the header's voltage_map lacks}

test liberty-write-18 {an undefined timing attribute} -body {
    set changed $results
    set timing [dict get $changed timing]
    lset timing 1 [dict replace [lindex $timing 1] attributes {metastability_tau 0.04}]
    dict set changed timing $timing
    isotau::liberty::write_cell $changed $header [file join $scratch bad.lib]
} -returnCodes error -result {liberty: cell sky130_fd_sc_hd__dfxtp_1 timing D CLK setup_rising attribute metastability_tau is not one the writer can define}

test liberty-write-24 {time attributes in the library's unit against a hand value} -body {
    # 4.41e-11 s is 0.0441 ns, and 44.1 in a library of 1ps
    set changed $header
    dict set changed units time_unit 1ps
    isotau::liberty::write_cell $results $changed [file join $scratch ps.lib]
    set ns [lindex [isotau::liberty::tables [file join $scratch dfxtp.lib] sky130_fd_sc_hd__dfxtp_1] 1]
    set ps [lindex [isotau::liberty::tables [file join $scratch ps.lib] sky130_fd_sc_hd__dfxtp_1] 1]
    list [dict get $ns attributes metastability_tau_rise] [dict get $ps attributes metastability_tau_rise] \
        [dict get $ns attributes metastability_window_fall]
} -result {0.0441 44.1 0.26}

test liberty-write-25 {a time attribute that is not a number} -body {
    set changed $results
    set timing [dict get $changed timing]
    lset timing 1 [dict replace [lindex $timing 1] attributes {metastability_tau_rise fast}]
    dict set changed timing $timing
    isotau::liberty::write_cell $changed $header [file join $scratch bad.lib]
} -returnCodes error -result {liberty: cell sky130_fd_sc_hd__dfxtp_1 timing D CLK setup_rising metastability_tau_rise 'fast' is not a number}

test liberty-unit-1 {unit scales against hand values} -body {
    list [isotau::liberty::unit_scale 1ns time] [isotau::liberty::unit_scale 1ps time] \
        [isotau::liberty::unit_scale {1.0000000000 pf} capacitance] [isotau::liberty::unit_scale 10ps time]
} -result {1e-9 1e-12 1e-12 1e-11}

test liberty-unit-2 {a garbled or non-positive unit fails} -body {
    list [catch {isotau::liberty::unit_scale 1parsec time}] [catch {isotau::liberty::unit_scale 0ns time}] \
        [catch {isotau::liberty::unit_scale ns time}] [catch {isotau::liberty::unit_scale 1pf time}]
} -result {1 1 1 1}

test liberty-write-19 {header without thresholds} -body {
    isotau::liberty::write_cell $results [dict remove $header thresholds] [file join $scratch bad.lib]
} -returnCodes error -result {liberty: header of corner tt_025C_1v80 has no thresholds}

test liberty-write-20 {a failed write leaves no file behind} -body {
    file delete [file join $scratch gone.lib]
    catch {isotau::liberty::write_cell [dict remove $results run] $header [file join $scratch gone.lib]}
    file exists [file join $scratch gone.lib]
} -result 0

test liberty-write-21 {latch and statetable groups} -body {
    set latch $results
    dict set latch group {type latch names {IQ IQ_N} enable !GATE_N data_in D}
    set gate $results
    dict set gate group {type statetable inputs {CLK GATE} internal M0 table {{L L : - : L} {L H : - : H} {H - : - : N}}}
    isotau::liberty::write_cell $latch $header [file join $scratch latch.lib]
    isotau::liberty::write_cell $gate $header [file join $scratch gate.lib]
    set first [lindex [isotau::liberty::groups [isotau::liberty::cell_group [file join $scratch latch.lib] sky130_fd_sc_hd__dfxtp_1] latch] 0]
    set second [lindex [isotau::liberty::groups [isotau::liberty::cell_group [file join $scratch gate.lib] sky130_fd_sc_hd__dfxtp_1] statetable] 0]
    list [isotau::liberty::attribute $first enable] [isotau::liberty::attribute $first data_in] \
        [dict get $second args] [isotau::liberty::attribute $second table]
} -result {!GATE_N D {{"CLK GATE"} {"M0"}} {L L : - : L, L H : - : H, H - : - : N}}

test liberty-write-22 {a storage group the writer does not know} -body {
    set changed $results
    dict set changed group {type ff_bank names {IQ IQ_N}}
    isotau::liberty::write_cell $changed $header [file join $scratch bad.lib]
} -returnCodes error -result {liberty: cell sky130_fd_sc_hd__dfxtp_1 group type ff_bank is not ff, latch or statetable}

# MERGING

proc second_cell {} {
    set changed $::results
    dict set changed cell sky130_fd_sc_hd__dfxtp_2
    dict set changed run run-two
    dict set changed timing [lrange [dict get $::results timing] 0 0]
    return $changed
}

test liberty-merge-1 {two cells under one header with the union of templates} -body {
    set one [isotau::liberty::write_cell $results $header [file join $scratch one.lib]]
    set two [isotau::liberty::write_cell [second_cell] $header [file join $scratch two.lib]]
    set out [isotau::liberty::merge [list $one $two] [file join $scratch merged.lib]]
    set library [lindex [isotau::liberty::parse $out] 0]
    set text [read_text $out]
    list [dict get $library args] \
        [lmap cell [isotau::liberty::groups $library cell] {isotau::liberty::unquote [lindex [dict get $cell args] 0]}] \
        [llength [isotau::liberty::groups $library lu_table_template]] \
        [llength [isotau::liberty::complex_values $library define]] \
        [llength [isotau::liberty::complex_values $library voltage_map]] \
        [regexp -all {/\* isotau run: [^*]* \*/} $text]
} -result {{{"isotau_hd_tt_025C_1v80"}} {sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dfxtp_2} 3 4 4 2}

test liberty-merge-2 {merging one file gives the same bytes} -body {
    set out [isotau::liberty::merge [list [file join $scratch one.lib]] [file join $scratch alone.lib]]
    expr {[read_text $out] eq [read_text [file join $scratch one.lib]]}
} -result 1

test liberty-merge-3 {tables survive the merge} -body {
    expr {[isotau::liberty::tables [file join $scratch merged.lib] sky130_fd_sc_hd__dfxtp_1] eq
          [isotau::liberty::tables [file join $scratch one.lib] sky130_fd_sc_hd__dfxtp_1]}
} -result 1

test liberty-merge-4 {headers that differ name the file} -body {
    set changed $header
    dict set changed nom_voltage 1.6
    set three [isotau::liberty::write_cell [second_cell] $changed [file join $scratch three.lib]]
    isotau::liberty::merge [list [file join $scratch one.lib] $three] [file join $scratch bad.lib]
} -returnCodes error -match glob -result {liberty: the header of */three.lib differs from that of */one.lib at nom_voltage}

test liberty-merge-5 {a cell in two files} -body {
    isotau::liberty::merge [list [file join $scratch one.lib] [file join $scratch first.lib]] [file join $scratch bad.lib]
} -returnCodes error -match glob -result {liberty: */first.lib repeats cell sky130_fd_sc_hd__dfxtp_1 from */one.lib}

test liberty-merge-6 {a file that isotau did not write} -body {
    isotau::liberty::merge [list [file join $cases two_cells.lib]] [file join $scratch bad.lib]
} -returnCodes error -match glob -result {liberty: */two_cells.lib names no isotau run}

test liberty-merge-7 {a garbled cell file} -body {
    set text [read_text [file join $scratch two.lib]]
    set cut [write_text cut_two.lib [string range $text 0 end-30]]
    isotau::liberty::merge [list [file join $scratch one.lib] $cut] [file join $scratch bad.lib]
} -returnCodes error -match glob -result {liberty: */cut_two.lib line * file ends inside *}

test liberty-merge-8 {nothing to merge} -body {
    isotau::liberty::merge {} [file join $scratch bad.lib]
} -returnCodes error -match glob -result {liberty: nothing to merge into *}

# INTERPOLATION

# f(x, y) = 1 + 2x + 3y + 0.5xy is bilinear, so every interval and its extension reproduce it
proc plane {x y} {
    expr {1 + 2.0 * $x + 3.0 * $y + 0.5 * $x * $y}
}
set bilinear [dict create index_1 {1 2 4} index_2 {10 20 40} values [lmap x {1 2 4} {lmap y {10 20 40} {plane $x $y}}]]

# Corners all differ and each interval has its own slopes
set bent {index_1 {1 2 4} index_2 {10 20 40} values {{1 4 9} {16 25 36} {49 64 81}}}

proc near {a b} {
    expr {abs($a - $b) <= 1e-9 * max(1.0, abs($b))}
}

test liberty-interpolate-1 {on the grid} -body {
    list [isotau::liberty::interpolate $bent 1 10] [isotau::liberty::interpolate $bent 4 40] [isotau::liberty::interpolate $bent 2 20]
} -result {1.0 81.0 25.0}

test liberty-interpolate-2 {off the grid in both axes} -body {
    list [near [isotau::liberty::interpolate $bilinear 1.5 15] [plane 1.5 15]] \
        [near [isotau::liberty::interpolate $bent 1.5 15] 11.5]
} -result {1 1}

test liberty-interpolate-3 {last interval in both axes} -body {
    list [near [isotau::liberty::interpolate $bilinear 3 30] [plane 3 30]] \
        [near [isotau::liberty::interpolate $bent 3 30] 51.5]
} -result {1 1}

test liberty-interpolate-4 {one axis inside, the other in the last interval} -body {
    list [near [isotau::liberty::interpolate $bent 1.5 30] 18.5] [near [isotau::liberty::interpolate $bent 3 15] 38.5]
} -result {1 1}

test liberty-interpolate-5 {beyond both ends by the outer intervals} -body {
    list [near [isotau::liberty::interpolate $bilinear 6 80] [plane 6 80]] \
        [near [isotau::liberty::interpolate $bilinear 0.5 5] [plane 0.5 5]] \
        [near [isotau::liberty::interpolate $bent 6 80] 172] \
        [near [isotau::liberty::interpolate $bent 0 0] -11]
} -result {1 1 1 1}

test liberty-interpolate-6 {one axis} -body {
    set table {index_1 {0.01 0.5 1.5} values {0.2 0.3 0.5}}
    list [near [isotau::liberty::interpolate $table 1.0] 0.4] [near [isotau::liberty::interpolate $table 2.0] 0.6] \
        [near [isotau::liberty::interpolate $table 0.255] 0.25]
} -result {1 1 1}

test liberty-interpolate-7 {a written table read back interpolates as the results} -body {
    set back [isotau::liberty::tables [file join $scratch dfxtp.lib] sky130_fd_sc_hd__dfxtp_1]
    foreach entry $back {
        if {[dict get $entry timing_type] eq "rising_edge"} {
            set table [dict get $entry tables cell_rise]
        }
    }
    set original [dict get [lindex [dict get $results timing] 0] tables cell_rise]
    near [isotau::liberty::interpolate $table 0.5 0.05] [isotau::liberty::interpolate $original 0.5 0.05]
} -result 1

test liberty-interpolate-8 {a 2-D table needs two coordinates} -body {
    isotau::liberty::interpolate $bent 1.5
} -returnCodes error -result {liberty: interpolate needs one second coordinate for a table with index_2}

test liberty-interpolate-9 {a 1-D table takes one coordinate} -body {
    isotau::liberty::interpolate {index_1 {1 2} values {3 4}} 1.5 2
} -returnCodes error -result {liberty: interpolate got a second coordinate for a table without index_2}

test liberty-interpolate-10 {an axis that does not rise} -body {
    isotau::liberty::interpolate {index_1 {1 3 2} values {3 4 5}} 1.5
} -returnCodes error -result {liberty: index_1 does not rise at 2}

test liberty-interpolate-11 {a short row} -body {
    isotau::liberty::interpolate {index_1 {1 2} index_2 {1 2} values {{1 2} {3}}} 1.5 1.5
} -returnCodes error -result {liberty: table has a row of 1 values for 2 index_2 values}

test liberty-interpolate-12 {a coordinate that is not a number} -body {
    isotau::liberty::interpolate $bent 1.5 x
} -returnCodes error -result {liberty: interpolate at 'x', which is not a number}

file delete -force $scratch
cleanupTests
