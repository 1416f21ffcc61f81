package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval make_test {
    variable work [file join [temporaryDirectory] make]
    variable tree [file join $work tree]
    variable tools [file join $work bin]
    variable started [file join $work started.log]
    variable kit [file join $work kit]
    variable corner tt_025C_1v80
    variable cell_library [file join $tree build cells $corner sky130_fd_sc_hd__dfxtp_1.lib]
    variable result [file join $tree build runs $corner sky130_fd_sc_hd__dfxtp_1 capacitance result.tcl]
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

    # Runs make in the scratch tree and returns its exit status and output.
    # The words of ENVIRONMENT go to env(1), e.g. {-u PDK_ROOT} or {PDK_ROOT=}.
    # Variables of a calling make and the flow's own settings are dropped so
    # that only the arguments given here select the build.
    proc run {environment args} {
        variable tree
        variable tools
        set command [list env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u MAKEFILES \
            -u CORNER -u CELLS -u SENSITISED {*}$environment PATH=$tools:$::env(PATH) \
            timeout 120 make --no-print-directory -C $tree {*}$args]
        if {[catch {exec {*}$command 2>@1} output options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                return -options $options $output
            }
            return [list [lindex $code 2] $output]
        }
        list 0 $output
    }

    proc status {environment args} {
        lindex [run $environment {*}$args] 0
    }

    # make -t touches targets but creates no folder, so the folders of every
    # target named in the generated makefiles are made first.
    proc make_folders {} {
        variable tree
        variable corner
        foreach file [glob -directory [file join $tree build mk $corner] *.mk] {
            foreach path [regexp -all -inline {\$\(B\)/\S+} [read_text $file]] {
                file mkdir [file join $tree build [file dirname [string range $path 5 end]]]
            }
        }
        file mkdir [file join $tree build extracted] [file join $tree build cells $corner]
    }

    proc snapshot {file} {
        list [file mtime $file] [read_text $file]
    }

    # SCRATCH CHECKOUT
    file delete -force $work
    file mkdir $tree
    foreach entry {Makefile bin lib templates corners signoff} {
        file copy [file join $::root $entry] $tree
    }

    # Stand-ins for ngspice and signoff. Every start is logged, and the tool
    # fails so that a rule relying on it cannot pass.
    file mkdir $tools
    foreach tool {ngspice signoff} {
        set script [file join $tools $tool]
        write_text $script [join [list {#!/bin/sh} "echo \"$tool \$*\" >> '$started'" \
            "echo '$tool must not be started by make.test' >&2" {exit 1} {}] \n]
        file attributes $script -permissions 0755
    }

    # SCRATCH KIT
    # Every entry of the real sky130A is linked, except the folder of the
    # cell SPICE, which holds a copy that the tests can edit.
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
}

# KIT
test make-1.0 {real kit is given by PDK_ROOT} -body {
    file isfile [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
} -result 1

# UNKNOWN CORNER
test make-2.0 {unknown corner stops make before any rule, naming the corner file} -body {
    lassign [make_test::run {} lib CORNER=nokit_025C_1v80] status output
    list [expr {$status != 0}] [string match {*corners/nokit_025C_1v80.tcl*} $output] \
        [string match {*No rule to make target*} $output] [file exists [file join $make_test::tree build]]
} -result {1 1 0 0}

# PDK_ROOT
test make-3.0 {empty PDK_ROOT stops make} -body {
    lassign [make_test::run {PDK_ROOT=} lib] status output
    list [expr {$status != 0}] [string match {*PDK_ROOT is empty or unset*} $output]
} -result {1 1}

test make-3.1 {unset PDK_ROOT stops make} -body {
    lassign [make_test::run {-u PDK_ROOT} lib] status output
    list [expr {$status != 0}] [string match {*PDK_ROOT is empty or unset*} $output]
} -result {1 1}

test make-3.2 {clean and test need no kit} -body {
    list [make_test::run {-u PDK_ROOT} -n clean] [make_test::run {-u PDK_ROOT} -n test]
} -result {{0 {rm -rf build}} {0 {tclsh tests/all.tcl}}}

# DELETED INTERMEDIATE FILES
# make -n remakes the generated makefiles for real (netlist, discover and
# makefile on the kit), which gives the folders to create before make -t.
test make-4.0 {touch mode brings the tree up to date without simulating} -body {
    set dry [make_test::status {} -n lib]
    make_test::make_folders
    list $dry [make_test::status {} -t lib] [make_test::status {} -q lib] \
        [file exists [file join $make_test::tree build extracted sky130_fd_sc_hd__dfxtp_1.spice]] \
        [file exists $make_test::started]
} -result {0 0 0 1 0}

test make-4.1 {deleted cell library is made again} -body {
    file delete $make_test::cell_library
    set question [make_test::status {} -q lib]
    lassign [make_test::run {} -n lib] status output
    list $question $status \
        [string match {*tclsh bin/isotau liberty sky130_fd_sc_hd__dfxtp_1 tt_025C_1v80*} $output] \
        [string match {*tclsh bin/isotau merge tt_025C_1v80 *} $output]
} -result {1 0 1 1}

test make-4.2 {deleted run result is made again} -body {
    set touch [make_test::status {} -t lib]
    file delete $make_test::result
    set question [make_test::status {} -q lib]
    lassign [make_test::run {} -n lib] status output
    list $touch $question $status \
        [string match {*tclsh bin/isotau characterise sky130_fd_sc_hd__dfxtp_1 tt_025C_1v80 capacitance*} $output]
} -result {0 1 0 1}

# CELL SET
test make-5.0 {missing cell stops make and keeps the library of the old set} -setup {
    make_test::status {} -t lib
    set before [list [make_test::snapshot $make_test::library] [make_test::snapshot $make_test::cell_set]]
} -body {
    lassign [make_test::run {} lib CELLS=dfxtp_9] status output
    list [expr {$status != 0}] [string match *sky130_fd_sc_hd__dfxtp_9* $output] \
        [expr {[list [make_test::snapshot $make_test::library] [make_test::snapshot $make_test::cell_set]] eq $before}] \
        [make_test::status {} -q lib]
} -result {1 1 1 0}

test make-5.1 {missing cell beside a good one stops make and keeps the library} -setup {
    set before [list [make_test::snapshot $make_test::library] [make_test::snapshot $make_test::cell_set]]
} -body {
    lassign [make_test::run {} lib {CELLS=dfxtp_1 dfxtp_9}] status output
    list [expr {$status != 0}] [string match *sky130_fd_sc_hd__dfxtp_9* $output] \
        [expr {[list [make_test::snapshot $make_test::library] [make_test::snapshot $make_test::cell_set]] eq $before}] \
        [make_test::status {} -q lib]
} -result {1 1 1 0}

test make-5.2 {another valid cell set keeps the library and its cells.txt and makes the library stale} -setup {
    set before [list [make_test::snapshot $make_test::library] [make_test::snapshot $make_test::cell_set]]
} -body {
    set dry [make_test::status {} -n lib CELLS=dfxtp_1]
    list $dry [expr {[list [make_test::snapshot $make_test::library] [make_test::snapshot $make_test::cell_set]] eq $before}] \
        [make_test::status {} -q lib CELLS=dfxtp_1]
} -result {0 1 1}

# KIT CHANGES
test make-6.0 {tree is brought up to date on a scratch kit} -setup {
    set netlist [make_test::make_kit]
} -body {
    set environment [list PDK_ROOT=$make_test::kit]
    list [make_test::status $environment -t lib] [make_test::status $environment -q lib] \
        [expr {[lindex [split [make_test::read_text [file join $make_test::tree build netlists kit.txt]] \n] 0] eq $netlist}]
} -result {0 0 1}

test make-6.1 {one changed character of the kit SPICE makes the netlists and views stale} -body {
    set environment [list PDK_ROOT=$make_test::kit]
    set text [make_test::read_text $netlist]
    if {![regsub -line {^\* Copyright} $text {* copyright} changed]} {
        error "no Copyright comment line in $netlist"
    }
    make_test::write_text $netlist $changed
    set question [make_test::status $environment -q netlist]
    lassign [make_test::run $environment -n netlist] status output
    lassign [make_test::run $environment -n extract] extract_status extract_output
    list [expr {[file size $netlist] == [string length $text]}] $question $status \
        [string match {*tclsh bin/isotau netlist sky130_fd_sc_hd__dfxtp_1*} $output] \
        [string match {*tclsh bin/isotau netlist sky130_fd_sc_hd__dlxtn_1*} $output] \
        $extract_status [string match {*signoff extract signoff/hd.toml sky130_fd_sc_hd__dfxtp_1 *} $extract_output]
} -result {1 1 0 1 1 0 1}

test make-6.2 {same kit content under another PDK_ROOT makes the netlists stale} -body {
    set environment [list PDK_ROOT=$make_test::kit]
    set touch [make_test::status $environment -t netlist]
    set question [make_test::status $environment -q netlist]
    lassign [make_test::run {} -n netlist] status output
    list $touch $question [make_test::status {} -q netlist] $status \
        [string match {*tclsh bin/isotau netlist sky130_fd_sc_hd__dfxtp_1*} $output]
} -result {0 0 1 0 1}

# SIMULATORS
test make-7.0 {no make run started ngspice or signoff} -body {
    if {[file exists $make_test::started]} {
        make_test::read_text $make_test::started
    }
} -result {}

# MODEL FILES
# A scratch kit whose libs.tech/combined/continuous holds copies of two
# parameter files, one read by the tt section and one by ss only. Every other
# entry links to the real kit.
test make-8.0 {a changed model file of the tt section remakes the arcs, one of another section does not} -setup {
    set models_kit [file join $make_test::work models_kit]
    set from [file join $::env(PDK_ROOT) sky130A]
    set to [file join $models_kit sky130A]
    foreach step {libs.tech combined continuous} {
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
    foreach name [glob -tails -directory $from *] {
        if {$name in {parameters_fet_tt.spice parameters_fet_ss.spice}} {
            file copy [file join $from $name] $to
        } else {
            file link -symbolic [file join $to $name] [file join $from $name]
        }
    }
    set environment [list PDK_ROOT=$models_kit]
    set arcs [file join $make_test::tree build arcs sky130_fd_sc_hd__dfxtp_1.arcs]

    # a comment line appended, dated after the arc file
    proc make_test::change {file arcs} {
        write_text $file "[read_text $file]* changed by make.test\n"
        file mtime $file [expr {[file mtime $arcs] + 10}]
    }
} -body {
    set touch [make_test::status $environment -t discover]
    set fresh [make_test::status $environment -q discover]
    make_test::change [file join $to parameters_fet_ss.spice] $arcs
    set other [make_test::status $environment -q discover]
    make_test::change [file join $to parameters_fet_tt.spice] $arcs
    set question [make_test::status $environment -q discover]
    lassign [make_test::run $environment -n discover] status output
    list $touch $fresh $other $question $status \
        [string match {*tclsh bin/isotau discover sky130_fd_sc_hd__dfxtp_1*} $output] \
        [string match {*tclsh bin/isotau discover sky130_fd_sc_hd__dlxtn_1*} $output] \
        [file exists $make_test::started]
} -result {0 0 0 1 0 1 1 0}

# The copied tt file of make-8.0 is dated 1970, as the kit's own files are,
# and changed in one character at the same size and date.
test make-8.1 {a model file of the tt section changed at the same size and date remakes the arcs} -setup {
    set models_kit [file join $make_test::work models_kit]
    set copied [file join $models_kit sky130A libs.tech combined continuous parameters_fet_tt.spice]
    set shipped [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous parameters_fet_tt.spice]
    set environment [list PDK_ROOT=$models_kit]
    exec touch -r $shipped $copied
} -body {
    set touch [make_test::status $environment -t discover]
    set fresh [make_test::status $environment -q discover]
    set text [make_test::read_text $copied]
    if {![regsub -line {^\* Copyright} $text {* copyright} changed]} {
        error "no Copyright comment line in $copied"
    }
    make_test::write_text $copied $changed
    exec touch -r $shipped $copied
    set question [make_test::status $environment -q discover]
    lassign [make_test::run $environment -n discover] status output
    set sum [lindex [exec sha256sum $copied] 0]
    list $touch $fresh [expr {[file size $copied] == [string length $text]}] \
        [expr {[file mtime $copied] == [file mtime $shipped]}] $question $status \
        [string match {*tclsh bin/isotau discover sky130_fd_sc_hd__dfxtp_1*} $output] \
        [string match {*tclsh bin/isotau discover sky130_fd_sc_hd__dlxtn_1*} $output] \
        [expr {"$sum  $copied" in [split [make_test::read_text [file join $make_test::tree build arcs models.txt]] \n]}] \
        [file exists $make_test::started]
} -result {0 0 1 1 1 0 1 1 1 0}

file delete -force $make_test::work
cleanupTests
