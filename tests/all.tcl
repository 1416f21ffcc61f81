package require tcltest 2.5

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]

# SUITE FOLDER
set folder [file join $root tests]
if {[llength $argv] > 0 && [file isdirectory [lindex $argv 0]]} {
    set folder [file normalize [lindex $argv 0]]
    set argv [lrange $argv 1 end]
}

file mkdir [file join $root build tmp tests]
tcltest::configure -testdir $folder -tmpdir [file join $root build tmp tests] -singleproc 1
tcltest::configure {*}$argv

# Listed misses and the exit guard below work on files sourced into this
# interpreter. With -singleproc 0 a file that exits before cleanupTests is
# neither counted nor named, so that mode is refused.
if {![tcltest::singleProcess]} {
    puts "tests run in one interpreter here; drop -singleproc 0"
    exit 1
}

# LISTED MISSES
# A case that fails today stays in and is listed on signoff/pending as
# isotau:test:FILE/NAME. Its failure is reported and not counted; a listed
# case that passes fails the run, so the list stays true.
set ::listed {}
set pending [file join $root signoff pending]
if {[file readable $pending]} {
    set channel [open $pending r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^isotau:test:(\S+)\s+(.*)$} $line -> name reason]} {
            dict set ::listed $name $reason
        }
    }
    close $channel
}
set ::missed {}
set ::mended {}
proc listed_enter {command operation} {
    set ::before [list $::tcltest::numTests(Failed) [set ::tcltest::currentFailure]]
}
proc listed_leave {command code result operation} {
    set name [file tail [info script]]/[lindex $command 1]
    if {![dict exists $::listed $name]} {
        return
    }
    lassign $::before failed current
    if {$::tcltest::numTests(Failed) > $failed} {
        set ::tcltest::numTests(Failed) $failed
        set ::tcltest::currentFailure $current
        lappend ::missed $name
    } else {
        lappend ::mended $name
    }
}
trace add execution ::tcltest::test enter listed_enter
trace add execution ::tcltest::test leave listed_leave

# COUNTS
# A test file that stops with an error counts as one failure on top of its
# failed tests, and a folder with no test in it fails the run.
set ::counts {0 0 0}
set ::stopped {}
set ::collated 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::counts [list $numTests(Passed) $numTests(Skipped) $numTests(Failed)]

    # runAllTests keeps the files that stopped in its local testFileFailures
    # and never hands them back, so the list is read from its frame when it
    # calls cleanupTests for the whole run.
    if {[info level] >= 3 && [lindex [info level -2] 0] eq "tcltest::runAllTests"} {
        upvar 2 testFileFailures files
        if {[info exists files]} {
            set ::stopped [lmap file $files {file tail $file}]
        }
        set ::collated 1
    }
}

# EXIT
# Every file is sourced into this interpreter, where exit would end the run
# with the file's own status and no summary. For the length of the run exit
# raises an error instead, so the file stops and is counted, or the case
# that called it fails.
rename ::exit ::real_exit
proc ::exit {{status 0}} {
    return -code error "test file called exit $status"
}
set broken [tcltest::runAllTests]
rename ::exit {}
rename ::real_exit ::exit

if {!$::collated} {
    puts "tcltest gave no list of test files that stopped with an error"
    exit 1
}

# SUMMARY
lassign $::counts passed skipped failed
incr failed [llength $::stopped]
foreach name $::missed {
    puts "listed miss (signoff/pending isotau:test:$name): [dict get $::listed $name]"
}
foreach name $::mended {
    puts "listed miss $name passes now; drop its row from signoff/pending"
}
foreach name $::stopped {
    puts "test file stopped with an error: $name"
}
set summary "$passed passed, $failed failed, $skipped skipped"
switch -- [llength $::stopped] {
    0 {}
    1 {append summary ", 1 test file stopped with an error"}
    default {append summary ", [llength $::stopped] test files stopped with an error"}
}
puts $summary
if {$broken || $failed > 0 || $skipped > 0 || $passed == 0 || [llength $::mended] > 0} {
    exit 1
}
exit 0
