package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
if {[lsearch $auto_path [file join $root lib]] < 0} {
    lappend auto_path [file join $root lib]
}
package require isotau::corner

set scratch [file join [temporaryDirectory] liberty_readers]
file delete -force $scratch
file mkdir $scratch

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A reader that is not installed fails the test, it is never skipped
proc tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        error "$name is not on PATH, so the library cannot be checked"
    }
    return $path
}

proc run_sta {library cell} {
    set script [file join $::scratch read_[file rootname [file tail $library]].tcl]
    set channel [open $script w]
    puts $channel "read_liberty $library"
    puts $channel "report_lib_cell [file rootname [file tail $library]]/$cell"
    close $channel
    set status [catch {exec {*}[tool sta] -no_init -no_splash -exit $script 2>@1} output]
    return [list $status $output]
}

proc run_yosys {library} {
    set status [catch {exec {*}[tool yosys] -p "read_liberty -lib $library" 2>@1} output]
    return [list $status $output]
}

proc complaints {output} {
    return [regexp -all -inline -line {^.*(?:[Ww]arning|ERROR|[Ee]rror).*$} $output]
}

# SAMPLE LIBRARIES

set channel [open [file join $root tests cases dfxtp_results.tcl] r]
set results [read $channel]
close $channel
set header [isotau::corner::header tt_025C_1v80]
set single [file join $scratch isotau_hd_tt_025C_1v80.lib]
isotau::liberty::write_cell $results $header [file join $scratch cells dfxtp_1.lib]
set second $results
dict set second cell sky130_fd_sc_hd__dfxtp_2
dict set second run tests/sim/liberty_readers.test
isotau::liberty::write_cell $second $header [file join $scratch cells dfxtp_2.lib]
isotau::liberty::merge [list [file join $scratch cells dfxtp_1.lib] [file join $scratch cells dfxtp_2.lib]] $single

# OPENSTA

test readers-sta-1 {OpenSTA reads a written library without a warning} -body {
    lassign [run_sta $single sky130_fd_sc_hd__dfxtp_1] status output
    list $status [complaints $output] [regexp {Reg Clk to Q} $output] [regexp {setup} $output] \
        [regexp {hold} $output] [regexp {width} $output]
} -result {0 {} 1 1 1 1}

test readers-sta-2 {OpenSTA reads a single cell file} -body {
    set library [file join $scratch isotau_hd_one.lib]
    file copy -force [file join $scratch cells dfxtp_1.lib] $library
    set text [string map {isotau_hd_tt_025C_1v80 isotau_hd_one} [read_text $library]]
    set channel [open $library w]
    puts -nonewline $channel $text
    close $channel
    lassign [run_sta $library sky130_fd_sc_hd__dfxtp_1] status output
    list $status [complaints $output]
} -result {0 {}}

test readers-sta-3 {the check sees a warning when there is one} -body {
    set library [file join $scratch isotau_hd_bad.lib]
    set text [string map {isotau_hd_tt_025C_1v80 isotau_hd_bad {related_pin : "CLK";} {related_pin : "CLKX";}} [read_text $single]]
    set channel [open $library w]
    puts -nonewline $channel $text
    close $channel
    lassign [run_sta $library sky130_fd_sc_hd__dfxtp_1] status output
    expr {[llength [complaints $output]] > 0}
} -result 1

# YOSYS

test readers-yosys-1 {Yosys reads a written library without a warning} -body {
    lassign [run_yosys $single] status output
    list $status [complaints $output] [regexp {Imported 2 cell types} $output]
} -result {0 {} 1}

test readers-yosys-2 {the check sees a syntax error when there is one} -body {
    set library [file join $scratch yosys_bad.lib]
    set text [string map {{values ("0.171, 0.201, 0.291");} {values ("0.171, 0.201, 0.291";}} [read_text $single]]
    set channel [open $library w]
    puts -nonewline $channel $text
    close $channel
    lassign [run_yosys $library] status output
    expr {$status != 0 && [llength [complaints $output]] > 0}
} -result 1

# OUR OWN READER ON THE WHOLE KIT FILE
# Its parse time is a figure of make bench (tclsh bin/bench -parse), not a test.

test readers-kit-1 {the whole shipped tt library parses into its 428 cells} -body {
    set path [isotau::corner::liberty_path tt_025C_1v80]
    set library [lindex [isotau::liberty::parse $path] 0]
    llength [isotau::liberty::groups $library cell]
} -result 428

file delete -force $scratch
cleanupTests
