package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Command line usage, cell names, cell sets of two makes, and cut netlists,
# on a scratch checkout whose ngspice and signoff fail when started.
namespace eval make_inputs_test {
    variable work [file join [temporaryDirectory] make_inputs]
    variable tree [file join $work tree]
    variable tools [file join $work bin]
    variable started [file join $work started.log]
    variable kit [file join $work kit]
    variable corner tt_025C_1v80
    variable cells {sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dlxtn_1}
    variable library [file join $tree build lib $corner isotau_hd_$corner.lib]
    variable cell_set [file join $tree build lib $corner cells.txt]

    proc read_text {file} {
        set channel [open $file r]
        fconfigure $channel -translation binary
        set text [read $channel]
        close $channel
        return $text
    }

    proc write_text {file text} {
        set channel [open $file w]
        fconfigure $channel -translation binary
        puts -nonewline $channel $text
        close $channel
    }

    # Exit status and output of a command
    proc status_of {command} {
        if {[catch {exec {*}$command 2>@1} output options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                return -options $options $output
            }
            # exec adds its own line after the output of a failed child
            regsub {\n?child process exited abnormally$} $output {} output
            return [list [lindex $code 2] $output]
        }
        list 0 $output
    }

    # make in the scratch tree; ENVIRONMENT goes to env(1)
    proc run {environment args} {
        variable tree
        variable tools
        status_of [list env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u MAKEFILES -u CORNER -u CELLS -u SENSITISED \
            {*}$environment PATH=$tools:$::env(PATH) timeout 120 make --no-print-directory -C $tree {*}$args]
    }

    proc isotau {args} {
        variable tree
        status_of [list sh -c {cd "$1" && shift && exec tclsh bin/isotau "$@"} sh $tree {*}$args]
    }

    proc last_line {text} {
        lindex [split [string trimright $text \n] \n] end
    }

    proc snapshot {file} {
        list [file mtime $file] [read_text $file]
    }

    proc cell_library {cell} {
        variable tree
        variable corner
        file join $tree build cells $corner $cell.lib
    }

    # Cells of the merged library and the lines of cells.txt
    proc library_state {} {
        variable library
        variable cell_set
        set cells [regexp -all -inline -line {^\s*cell \("([^"]+)"\)} [read_text $library]]
        list [lmap {whole cell} $cells {set cell}] [split [string trimright [read_text $cell_set] \n] \n]
    }

    # SCRATCH CHECKOUT
    file delete -force $work
    file mkdir $tree $tools
    foreach entry {Makefile bin lib templates corners signoff} {
        file copy [file join $::root $entry] $tree
    }
    foreach tool {ngspice signoff} {
        set script [file join $tools $tool]
        write_text $script [join [list {#!/bin/sh} "echo \"$tool \$*\" >> '$started'" \
            "echo '$tool must not be started by make_inputs.test' >&2" {exit 1} {}] \n]
        file attributes $script -permissions 0755
    }

    # SCRATCH KIT
    # Links to the real sky130A, with a copy of the cell SPICE to cut
    proc make_kit {} {
        variable kit
        set from [file join $::env(PDK_ROOT) sky130A]
        set to [file join $kit sky130A]
        foreach step {libs.ref sky130_fd_sc_hd spice} {
            file mkdir $to
            foreach name [glob -nocomplain -tails -directory $from * .*] {
                if {$name ni [list . .. $step]} {
                    file link -symbolic [file join $to $name] [file join $from $name]
                }
            }
            set from [file join $from $step]
            set to [file join $to $step]
        }
        file mkdir $to
        file copy [file join $from sky130_fd_sc_hd.spice] $to
        file join $to sky130_fd_sc_hd.spice
    }

    # TREE WITH A MERGED LIBRARY
    # make -n makes the generated makefiles, make -t marks the rest made, and
    # the committed samples stand in for the cell libraries, so make lib
    # runs the merge alone.
    variable ready [catch {
        lassign [run {} -n lib] status output
        if {$status != 0} {
            error "make -n lib: $output"
        }
        foreach file [glob -directory [file join $tree build mk $corner] *.mk] {
            foreach path [regexp -all -inline {\$\(B\)/\S+} [read_text $file]] {
                file mkdir [file join $tree build [file dirname [string range $path 5 end]]]
            }
        }
        file mkdir [file join $tree build extracted] [file join $tree build cells $corner]
        lassign [run {} -t lib] status output
        if {$status != 0} {
            error "make -t lib: $output"
        }
        foreach cell $cells {
            file copy -force [file join $::root samples ${cell}__$corner.lib] [cell_library $cell]
            exec touch [cell_library $cell]
        }
        lassign [run {} lib] status output
        if {$status != 0} {
            error "make lib: $output"
        }
    } setup_error]
}

test make_inputs-0.0 {the scratch tree has a merged library of the sample cells} -body {
    if {$make_inputs_test::ready} {
        return $make_inputs_test::setup_error
    }
    make_inputs_test::library_state
} -result [list $make_inputs_test::cells $make_inputs_test::cells]

# USAGE
test make_inputs-1.0 {isotau with no arguments prints the usage and exits 2} -body {
    lassign [make_inputs_test::isotau] status output
    list $status [string match {usage: isotau inputs BUILD CORNER CELL... | netlist CELL | *} $output] \
        [string match {*| arcset RUN \[CELL...\] | map CORNER | paths CORNER | summary JSON CSV RUN OUT \[CORNER\] \[CELL...\]} $output]
} -result {2 1 1}

test make_inputs-1.1 {an unknown subcommand prints the usage and exits 2} -body {
    lassign [make_inputs_test::isotau nokit] status output
    list $status [string match {usage: isotau *} $output]
} -result {2 1}

test make_inputs-1.2 {merge without cell libraries prints the usage and exits 2} -body {
    lassign [make_inputs_test::isotau merge tt_025C_1v80] status output
    list $status [string match {usage: isotau *} $output]
} -result {2 1}

test make_inputs-1.3 {make lib with no cells prints the usage and exits 2} -body {
    lassign [make_inputs_test::run {} lib CELLS=] status output
    list $status [string match {*usage: isotau inputs BUILD CORNER CELL... | *} $output] \
        [string match {*invalid command*} $output]
} -result {2 1 0}

test make_inputs-1.4 {a command with missing arguments prints the usage and exits 2} -body {
    lassign [make_inputs_test::isotau characterise] status output
    list $status [string match {usage: isotau *} $output] [string match {*no corner*} $output]
} -result {2 1 0}

test make_inputs-1.5 {an empty argument is named, and the usage printed with exit status 2} -body {
    lassign [make_inputs_test::isotau characterise dfxtp_1 "" leakage] status output
    list $status [lindex [split $output \n] 0] [string match {usage: isotau *} [make_inputs_test::last_line $output]]
} -result {2 {isotau: characterise: CORNER is empty} 1}

test make_inputs-1.6 {make lib with an empty CORNER names it and stops before any rule} -setup {
    set before [list [make_inputs_test::snapshot $make_inputs_test::library] [make_inputs_test::snapshot $make_inputs_test::cell_set]]
} -body {
    lassign [make_inputs_test::run {} lib CORNER=] status output
    list [expr {$status != 0}] [string match {*CORNER is empty*} $output] [string match {*no corner*} $output] \
        [string match {*tclsh bin/isotau*} $output] \
        [expr {[list [make_inputs_test::snapshot $make_inputs_test::library] [make_inputs_test::snapshot $make_inputs_test::cell_set]] eq $before}]
} -result {1 1 0 0 1}

test make_inputs-1.7 {make lib with two corners in CORNER names them and stops before any rule} -body {
    lassign [make_inputs_test::run {} lib {CORNER=tt_025C_1v80 tt_025C_1v80}] status output
    list [expr {$status != 0}] [string match {*CORNER names more than one corner (tt_025C_1v80 tt_025C_1v80)*} $output] \
        [string match {*tclsh bin/isotau*} $output]
} -result {1 1 0}

# CELL NAMES
test make_inputs-2.0 {a cell name in another case stops make naming it and the kit's spelling} -setup {
    set before [list [make_inputs_test::snapshot $make_inputs_test::library] [make_inputs_test::snapshot $make_inputs_test::cell_set]]
} -body {
    lassign [make_inputs_test::run {} lib CELLS=DFXTP_1] status output
    list [expr {$status != 0}] \
        [string match {*no subcircuit sky130_fd_sc_hd__DFXTP_1 (names match exactly; the kit has sky130_fd_sc_hd__dfxtp_1)*} $output] \
        [expr {[list [make_inputs_test::snapshot $make_inputs_test::library] [make_inputs_test::snapshot $make_inputs_test::cell_set]] eq $before}] \
        [llength [glob -nocomplain -directory [file join $make_inputs_test::tree build] */*DFXTP* */*/*DFXTP*]] \
        [file exists $make_inputs_test::started]
} -result {1 1 1 0 0}

# TWO MAKES, ONE CHECKOUT
# The check of one make, the merge of another with other cells, then a make
# of the first set; and the same the other way round.
test make_inputs-3.0 {a merge of two cells after the check of one leaves make lib of that one with it alone} -body {
    set check [lindex [make_inputs_test::isotau inputs build $make_inputs_test::corner dfxtp_1] 0]
    set merge [lindex [make_inputs_test::isotau merge $make_inputs_test::corner \
        {*}[lmap cell $make_inputs_test::cells {make_inputs_test::cell_library $cell}]] 0]
    set between [make_inputs_test::library_state]
    lassign [make_inputs_test::run {} lib CELLS=dfxtp_1] status output
    list $check $merge $between $status [make_inputs_test::library_state] [make_inputs_test::run {} -q lib CELLS=dfxtp_1]
} -result [list 0 0 [list $make_inputs_test::cells $make_inputs_test::cells] 0 \
    {sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dfxtp_1} {0 {}}]

test make_inputs-3.1 {a merge of one cell after the check of two leaves make lib of both with both} -body {
    set check [lindex [make_inputs_test::isotau inputs build $make_inputs_test::corner {*}$make_inputs_test::cells] 0]
    set merge [lindex [make_inputs_test::isotau merge $make_inputs_test::corner \
        [make_inputs_test::cell_library sky130_fd_sc_hd__dfxtp_1]] 0]
    set between [make_inputs_test::library_state]
    lassign [make_inputs_test::run {} lib] status output
    list $check $merge $between $status [make_inputs_test::library_state] [make_inputs_test::run {} -q lib]
} -result [list 0 0 {sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dfxtp_1} 0 \
    [list $make_inputs_test::cells $make_inputs_test::cells] {0 {}}]

# LAST GOOD LIBRARY
test make_inputs-3.2 {a new cell set whose build fails keeps the library of the last good run} -setup {
    set before [list [make_inputs_test::snapshot $make_inputs_test::library] [make_inputs_test::snapshot $make_inputs_test::cell_set]]
    set result [file join $make_inputs_test::tree build runs $make_inputs_test::corner sky130_fd_sc_hd__dfxtp_1 leakage result.tcl]
    file delete $result
} -body {
    lassign [make_inputs_test::run {} lib CELLS=dfxtp_1] status output
    list [expr {$status != 0}] [string match {*leakage/result.tcl\] Error 1} $output] \
        [expr {[list [make_inputs_test::snapshot $make_inputs_test::library] [make_inputs_test::snapshot $make_inputs_test::cell_set]] eq $before}] \
        [make_inputs_test::library_state]
} -cleanup {
    make_inputs_test::write_text $result ""
    file mtime $result [expr {[file mtime [make_inputs_test::cell_library sky130_fd_sc_hd__dfxtp_1]] - 10}]
} -result [list 1 1 1 [list $make_inputs_test::cells $make_inputs_test::cells]]

# CUT NETLISTS
test make_inputs-4.0 {a kit netlist cut inside the cell ends make with isotau's error naming the file and line} -setup {
    set netlist [make_inputs_test::make_kit]
    set lines [split [make_inputs_test::read_text $netlist] \n]
    set first [lsearch -regexp $lines {^\.subckt sky130_fd_sc_hd__dfxtp_1 }]
    make_inputs_test::write_text $netlist [join [lrange $lines 0 [expr {$first + 5}]] \n]\n
} -body {
    lassign [make_inputs_test::run [list PDK_ROOT=$make_inputs_test::kit] lib CELLS=dfxtp_1] status output
    list [expr {$status != 0}] \
        [string match "*isotau: $netlist:[expr {$first + 1}]: .subckt sky130_fd_sc_hd__dfxtp_1 has no .ends*" \
            [make_inputs_test::last_line $output]] \
        [string match {*No rule to make target*} $output]
} -result {1 1 0}

test make_inputs-4.1 {a cut netlist copy that make keeps ends make with isotau's error naming the copy and line} -setup {
    set copy [file join $make_inputs_test::tree build netlists sky130_fd_sc_hd__dfxtp_1.spice]
    set text [make_inputs_test::read_text $copy]
    make_inputs_test::write_text $copy [string range $text 0 [expr {[string length $text] / 2}]]
} -body {
    lassign [make_inputs_test::run {} lib CELLS=dfxtp_1] status output
    list [expr {$status != 0}] \
        [string match "*isotau: build/netlists/sky130_fd_sc_hd__dfxtp_1.spice:1: .subckt sky130_fd_sc_hd__dfxtp_1 has no .ends*" \
            [make_inputs_test::last_line $output]] \
        [string match {*No rule to make target*} $output]
} -result {1 1 0}

# A netlist that the reader passes and discovery refuses (an inverter, whose
# CLK reaches no device) fails in the rule that makes the arc file, not in a
# later missing-rule message.
test make_inputs-4.2 {a failed discovery ends make with its own rule, not with a missing rule} -setup {
    set copy [file join $make_inputs_test::tree build netlists sky130_fd_sc_hd__dfxtp_1.spice]
    make_inputs_test::write_text $copy [join {
        {.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q}
        {X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u}
        {X1 Q D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u}
        .ends {}
    } \n]
} -body {
    lassign [make_inputs_test::run {} lib CELLS=dfxtp_1] status output
    list [expr {$status != 0}] [string match "*\nisotau: $copy:1: *" $output] \
        [regexp {^make: \*\*\* \[Makefile:\d+: build/arcs/sky130_fd_sc_hd__dfxtp_1.arcs\] Error 1$} [make_inputs_test::last_line $output]] \
        [string match {*No rule to make target*} $output]
} -cleanup {
    file delete $copy
} -result {1 1 1 0}

# A copy cut on its last device line, with the .ends kept: the reader or
# discovery's refusal of the device stops make before any rule.
proc make_inputs_test::cut_device {copy cut} {
    set lines [split [string trimright [read_text $copy] \n] \n]
    set last [expr {[llength $lines] - 2}]
    set line [lindex $lines $last]
    if {![regexp {^X\S+ } $line]} {
        error "line [expr {$last + 1}] of $copy is no device line: $line"
    }
    write_text $copy [join [lreplace $lines $last $last [string range $line 0 end-$cut]] \n]\n
    expr {$last + 1}
}

test make_inputs-4.3 {a copy cut inside a device's model name ends make with isotau's error naming the device} -setup {
    set copy [file join $make_inputs_test::tree build netlists sky130_fd_sc_hd__dfxtp_1.spice]
    lassign [make_inputs_test::isotau netlist dfxtp_1] made
    set text [make_inputs_test::read_text $copy]
    # X23 ... sky130_fd_pr__nfet_01v8 w=650000u l=150000u, cut to sky130_fd_pr__nf
    set line [make_inputs_test::cut_device $copy [string length {et_01v8 w=650000u l=150000u}]]
} -body {
    lassign [make_inputs_test::run {} lib CELLS=dfxtp_1] status output
    list $made [expr {$status != 0}] \
        [string match "*isotau: build/netlists/sky130_fd_sc_hd__dfxtp_1.spice:$line: X23: model sky130_fd_pr__nf resolves to no primitive*" \
            [make_inputs_test::last_line $output]] \
        [string match {*tclsh bin/isotau discover*} $output] [string match {*No rule to make target*} $output]
} -cleanup {
    make_inputs_test::write_text $copy $text
} -result {0 1 1 0 0}

test make_inputs-4.4 {a copy cut inside a device's parameter ends make with isotau's error naming the device} -setup {
    set copy [file join $make_inputs_test::tree build netlists sky130_fd_sc_hd__dfxtp_1.spice]
    set text [make_inputs_test::read_text $copy]
    set line [make_inputs_test::cut_device $copy [string length {150000u}]]
} -body {
    lassign [make_inputs_test::run {} lib CELLS=dfxtp_1] status output
    list [expr {$status != 0}] \
        [string match "*isotau: build/netlists/sky130_fd_sc_hd__dfxtp_1.spice:$line: X23 parameter l: '' is not a SPICE number*" \
            [make_inputs_test::last_line $output]] \
        [string match {*tclsh bin/isotau discover*} $output]
} -cleanup {
    make_inputs_test::write_text $copy $text
} -result {1 1 0}

test make_inputs-5.0 {no make run started ngspice or signoff} -body {
    if {[file exists $make_inputs_test::started]} {
        make_inputs_test::read_text $make_inputs_test::started
    }
} -result {}

file delete -force $make_inputs_test::work
cleanupTests
