package require Tcl 8.6
package require isotau::liberty
package provide isotau::synth 1.0

namespace eval ::isotau::synth {
    namespace export script run_yosys read_netlist cell_kinds tally check map map_all report_text
    variable yosys yosys

    # Yosys internal storage cells, fine and coarse
    variable internal_registers {
        $_DFF_* $_DFFE_* $_SDFF_* $_SDFFE_* $_SDFFCE_* $_DFFSR_* $_DFFSRE_* $_ALDFF_* $_ALDFFE_*
        $_DLATCH_* $_DLATCHSR_* $_SR_* $_FF_
        $dff $dffe $adff $adffe $sdff $sdffe $sdffce $dffsr $dffsre $aldff $aldffe
        $dlatch $adlatch $dlatchsr $sr $ff $mem $mem_v2
    }
    variable storage_groups {ff latch ff_bank latch_bank statetable}
    variable declarations {input output inout wire reg tri supply0 supply1}
    variable behavioural {always always_ff always_comb always_latch initial function task generate
        begin end if else case defparam}

    # One token: comment, escaped or plain identifier, sized constant, number, or any other character.
    # Every alternative is greedy so that the longest match wins.
    variable token_pattern {/\*(?:[^*]|\*+[^*/])*\*+/|//[^\n]*|\\\S+|[A-Za-z_][A-Za-z0-9_$]*|[0-9]+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|[0-9]+|\S}
}

# YOSYS

proc ::isotau::synth::Quoted {path what} {
    if {[string first "\"" $path] >= 0} {
        error "synth: $what '$path' holds a double quote, which a Yosys script cannot carry"
    }
    return "\"$path\""
}

proc ::isotau::synth::script {design top ours kit netlist} {
    set lines [list \
        "read_verilog [Quoted $design design]" \
        "synth -top $top" \
        "dfflibmap -liberty [Quoted $ours {our library}]" \
        "abc -liberty [Quoted $kit {kit library}]" \
        "opt_clean"]

    # Written with -noexpr so that a leftover internal cell is an instance
    # that the check can name, not an always block or an expression.
    lappend lines "write_verilog -noattr -noexpr [Quoted $netlist netlist]" "stat"
    return "[join $lines \n]\n"
}

proc ::isotau::synth::Readable {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "synth: cannot read $what $path"
    }
    if {[file size $path] == 0} {
        error "synth: $what $path is empty"
    }
}

# Maps TOP of DESIGN into FOLDER/TOP.v, beside its script and log, and returns the netlist path.
proc ::isotau::synth::run_yosys {design top ours kit folder} {
    variable yosys
    if {![regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $top]} {
        error "synth: top '$top' is not a Verilog module name"
    }
    Readable $design design
    Readable $ours "our library"
    Readable $kit "kit library"
    set program [auto_execok $yosys]
    if {$program eq ""} {
        error "synth: $yosys is not on PATH, so $top of $design cannot be mapped"
    }

    set folder [file normalize $folder]
    file mkdir $folder
    set script [file join $folder $top.ys]
    set log [file join $folder $top.log]
    set netlist [file join $folder $top.v]

    # The last run's netlist is removed first, so that a run that writes none
    # cannot leave an old one to be checked.
    file delete -force $netlist $log
    set channel [open $script w]
    puts -nonewline $channel [script [file normalize $design] $top [file normalize $ours] [file normalize $kit] $netlist]
    close $channel

    if {[catch {exec {*}$program -q -l $log -s $script 2>@1} output options]} {
        set reason [lsearch -inline -regexp [split $output \n] {ERROR}]
        if {$reason eq ""} {
            set reason [lindex [dict get $options -errorcode] end]
            set reason "exit status $reason"
        }
        error "synth: yosys fails on $top of $design ($reason); log $log"
    }
    if {![file exists $netlist]} {
        error "synth: yosys wrote no netlist for $top of $design; log $log"
    }
    return $netlist
}

# MAPPED NETLIST

proc ::isotau::synth::Name {token} {
    if {[string index $token 0] eq "\\"} {
        return [string range $token 1 end]
    }
    return $token
}

proc ::isotau::synth::IsName {token} {
    regexp {^(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)$} $token
}

# Index just past the parenthesised group that opens at FIRST, or -1 when it does not close
proc ::isotau::synth::GroupEnd {tokens first} {
    set depth 0
    for {set index $first} {$index < [llength $tokens]} {incr index} {
        switch -- [lindex $tokens $index] {
            ( { incr depth }
            ) {
                incr depth -1
                if {$depth == 0} {
                    return [expr {$index + 1}]
                }
            }
        }
    }
    return -1
}

# Statements of a Verilog text as {line tokens}, split at semicolons outside parentheses.
# endmodule is a statement of its own.
proc ::isotau::synth::Statements {text file} {
    variable token_pattern
    set statements {}
    set current {}
    set start 0
    set depth 0
    set line 1
    set offset 0
    foreach range [regexp -all -indices -inline -- $token_pattern $text] {
        lassign $range first last
        incr line [regexp -all "\n" [string range $text $offset [expr {$first - 1}]]]
        set token [string range $text $first $last]
        set offset $first
        if {[string match /\** $token] || [string match //* $token]} {
            continue
        }
        if {[llength $current] == 0} {
            set start $line
            if {$token eq "endmodule"} {
                lappend statements [list $line endmodule]
                continue
            }
        }
        lappend current $token
        switch -- $token {
            ( { incr depth }
            ) {
                incr depth -1
                if {$depth < 0} {
                    error "synth: $file line $line: ')' closes nothing"
                }
            }
            ; {
                if {$depth == 0} {
                    lappend statements [list $start [lrange $current 0 end-1]]
                    set current {}
                }
            }
        }
    }
    if {[llength $current] > 0} {
        error "synth: $file line $start: statement '[join [lrange $current 0 3] { }] ...' is not closed"
    }
    return $statements
}

# Modules of a mapped netlist: a dict of module name to its instances, each {name cell line}.
proc ::isotau::synth::read_netlist {file} {
    variable declarations
    variable behavioural
    if {![file isfile $file] || ![file readable $file]} {
        error "synth: cannot read netlist $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "synth: netlist $file is empty"
    }

    set modules {}
    set module ""
    foreach statement [Statements $text $file] {
        lassign $statement line tokens
        set where "$file line $line"
        set first [lindex $tokens 0]

        # MODULE BOUNDARIES
        if {$first eq "module"} {
            if {$module ne ""} {
                error "synth: $where: module inside module $module"
            }
            if {![IsName [lindex $tokens 1]]} {
                error "synth: $where: module has no name"
            }
            set module [Name [lindex $tokens 1]]
            if {[dict exists $modules $module]} {
                error "synth: $where: module $module is defined twice"
            }
            dict set modules $module {}
            continue
        }
        if {$first eq "endmodule"} {
            if {$module eq ""} {
                error "synth: $where: endmodule outside a module"
            }
            set module ""
            continue
        }
        if {$module eq ""} {
            error "synth: $where: '$first' outside a module"
        }

        # DECLARATIONS AND CONNECTIONS
        if {$first in $declarations} {
            continue
        }
        if {$first in $behavioural} {
            error "synth: $where: '$first' in module $module is behavioural code, not a mapped cell"
        }
        if {$first eq "assign"} {
            set equals [lsearch -exact $tokens =]
            if {$equals < 2} {
                error "synth: $where: assign without a target"
            }
            foreach token [lrange $tokens $equals+1 end] {
                if {![IsName $token] && ![regexp {^(?:[0-9]+('[sS]?[bBoOdDhH].*)?|[\[\]:{},])$} $token]} {
                    error "synth: $where: assign in module $module holds '$token', which is logic outside any cell"
                }
            }
            continue
        }

        # INSTANCE
        if {![IsName $first]} {
            error "synth: $where: '$first' starts no statement of a mapped netlist"
        }
        set index 1
        if {[lindex $tokens $index] eq "#"} {
            set index [GroupEnd $tokens [incr index]]
            if {$index < 0 || [lindex $tokens $index-1] ne ")"} {
                error "synth: $where: parameters of a $first instance do not close"
            }
        }
        set name [lindex $tokens $index]
        if {![IsName $name] || [lindex $tokens $index+1] ne "("} {
            error "synth: $where: $first instance has no name and connection list"
        }
        if {[GroupEnd $tokens [expr {$index + 1}]] != [llength $tokens]} {
            error "synth: $where: connection list of [Name $name] ($first) does not end the statement"
        }
        dict lappend modules $module [list [Name $name] [Name $first] $line]
    }
    if {$module ne ""} {
        error "synth: $file ends inside module $module"
    }
    if {[dict size $modules] == 0} {
        error "synth: netlist $file holds no module"
    }
    return $modules
}

# CELL KINDS

# register or combinational for every cell of CELLS that LIBERTY holds
proc ::isotau::synth::cell_kinds {liberty cells} {
    variable storage_groups
    if {![file isfile $liberty] || ![file readable $liberty]} {
        error "synth: cannot read library $liberty"
    }
    set channel [open $liberty r]
    set text [read $channel]
    close $channel
    set names {}
    foreach {match name} [regexp -all -inline {(?:^|\n)[ \t]*cell[ \t]*\([ \t]*"?([^"()\s]+)"?[ \t]*\)} $text] {
        dict set names $name 1
    }
    if {[dict size $names] == 0} {
        error "synth: library $liberty holds no cell"
    }

    set kinds {}
    foreach cell [lsort -unique $cells] {
        if {![dict exists $names $cell]} {
            continue
        }
        set group [::isotau::liberty::cell_group $liberty $cell]
        set kind combinational
        foreach type $storage_groups {
            if {[llength [::isotau::liberty::groups $group $type]] > 0} {
                set kind register
            }
        }
        dict set kinds $cell $kind
    }
    return $kinds
}

proc ::isotau::synth::Internal {cell} {
    variable internal_registers
    foreach pattern $internal_registers {
        if {[string match $pattern $cell]} {
            return register
        }
    }
    return combinational
}

# CHECK

# Instance and register counts of TOP in a mapped netlist, with every reason it fails.
# A cell named in both libraries is ours, because dfflibmap saw only our library.
proc ::isotau::synth::tally {netlist top expected ours kit} {
    if {![string is integer -strict $expected] || $expected < 1} {
        error "synth: expected register count '$expected' of $top is not a positive integer"
    }
    set modules [read_netlist $netlist]
    if {![dict exists $modules $top]} {
        error "synth: netlist $netlist has no module $top"
    }
    if {[dict size $modules] > 1} {
        error "synth: netlist $netlist holds [join [dict keys $modules] {, }], where one flat module $top is expected"
    }
    set instances [dict get $modules $top]

    # CLASSIFY
    set cells [lsort -unique [lmap instance $instances {lindex $instance 1}]]
    set library_cells [lsearch -all -inline -not -glob $cells {$*}]
    set own [cell_kinds $ours $library_cells]
    set kit_kinds [cell_kinds $kit [lmap cell $library_cells {
        if {[dict exists $own $cell]} continue
        set cell
    }]]

    # COUNT
    set registers {}
    set combinational {}
    set problems {}
    set own_registers 0
    foreach instance $instances {
        lassign $instance name cell line
        set where "instance $name (line $line)"
        if {[string index $cell 0] eq "\$"} {
            if {[Internal $cell] eq "register"} {
                dict incr registers $cell
                lappend problems "$where is the Yosys register $cell, not one of our cells"
            } else {
                dict incr combinational $cell
                lappend problems "$where is the unmapped Yosys cell $cell"
            }
        } elseif {[dict exists $own $cell]} {
            if {[dict get $own $cell] eq "register"} {
                dict incr registers $cell
                incr own_registers
            } else {
                dict incr combinational $cell
            }
        } elseif {[dict exists $kit_kinds $cell]} {
            if {[dict get $kit_kinds $cell] eq "register"} {
                dict incr registers $cell
                lappend problems "$where is the kit register $cell, not one of our cells"
            } else {
                dict incr combinational $cell
            }
        } else {
            dict incr combinational $cell
            lappend problems "$where has cell $cell, which is in neither library"
        }
    }
    if {[dict size $registers] == 0} {
        lappend problems "$top holds no register"
    } elseif {$own_registers < $expected} {
        lappend problems "$top holds $own_registers of our registers, fewer than the $expected it asks for"
    }

    return [dict create top $top instances [llength $instances] \
        registers [Sorted $registers] combinational [Sorted $combinational] problems $problems]
}

proc ::isotau::synth::Sorted {counts} {
    set sorted {}
    foreach key [lsort [dict keys $counts]] {
        dict set sorted $key [dict get $counts $key]
    }
    return $sorted
}

proc ::isotau::synth::check {netlist top expected ours kit} {
    set row [tally $netlist $top $expected $ours $kit]
    if {[llength [dict get $row problems]] > 0} {
        error "synth: $netlist: [join [dict get $row problems] {; }]"
    }
    return $row
}

proc ::isotau::synth::map {design top expected ours kit folder} {
    set netlist [run_yosys $design $top $ours $kit $folder]
    return [dict merge [dict create design [file tail $design]] [check $netlist $top $expected $ours $kit]]
}

# REPORT

proc ::isotau::synth::CountText {counts} {
    if {[dict size $counts] == 0} {
        return none
    }
    set parts {}
    dict for {cell count} $counts {
        lappend parts "$cell ($count)"
    }
    join $parts ", "
}

# Rows carry design, top, registers, combinational and problems. Registers and
# combinational are empty for a design that did not get as far as a netlist.
proc ::isotau::synth::report_text {rows ours kit} {
    set table [list {design top registers {register cells} {other cells} verdict}]
    set notes {}
    foreach row $rows {
        set count 0
        foreach value [dict values [dict get $row registers]] {
            incr count $value
        }
        set verdict [expr {[llength [dict get $row problems]] == 0 ? "pass" : "fail"}]
        lappend table [list [dict get $row design] [dict get $row top] $count \
            [CountText [dict get $row registers]] [CountText [dict get $row combinational]] $verdict]
        foreach problem [dict get $row problems] {
            lappend notes "[dict get $row top]: $problem"
        }
    }

    set widths {}
    foreach column [lindex $table 0] {
        lappend widths 0
    }
    foreach line $table {
        set column 0
        foreach field $line {
            lset widths $column [expr {max([lindex $widths $column], [string length $field])}]
            incr column
        }
    }
    set lines [list "our library: $ours" "kit library: $kit" ""]
    foreach line $table {
        set fields {}
        foreach field $line width $widths {
            lappend fields [format "%-*s" $width $field]
        }
        lappend lines [string trimright [join $fields "  "]]
    }
    if {[llength $notes] > 0} {
        lappend lines "" {*}$notes
    }
    return "[join $lines \n]\n"
}

# Maps every {file top expected_registers} of DESIGNS, writes REPORT, and fails
# at the end when any design fails, so that every design is reported.
proc ::isotau::synth::map_all {designs ours kit folder report} {
    if {[llength $designs] == 0} {
        error "synth: no design to map"
    }
    set tops [lmap design $designs {lindex $design 1}]
    if {[llength [lsort -unique $tops]] != [llength $tops]} {
        error "synth: a top is named twice in $tops; each top has its own netlist in $folder"
    }

    set rows {}
    set failed {}
    foreach design $designs {
        if {[llength $design] != 3} {
            error "synth: design '$design' is not {file top expected_registers}"
        }
        lassign $design file top expected
        set row [dict create design [file tail $file] top $top registers {} combinational {}]
        if {[catch {run_yosys $file $top $ours $kit $folder} netlist]} {
            dict set row problems [list $netlist]
        } elseif {[catch {tally $netlist $top $expected $ours $kit} counts]} {
            dict set row problems [list $counts]
        } else {
            set row [dict merge $row $counts]
        }
        if {[llength [dict get $row problems]] > 0} {
            lappend failed $top
        }
        lappend rows $row
    }

    set text [report_text $rows $ours $kit]
    file mkdir [file dirname $report]
    set channel [open $report w]
    puts -nonewline $channel $text
    close $channel
    if {[llength $failed] > 0} {
        error "synth: mapping fails for [join $failed {, }]; see $report"
    }
    return $rows
}
