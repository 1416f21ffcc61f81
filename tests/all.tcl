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
# A test file that stops with an error counts as a failure, so does a folder
# with no test in it.
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::counts [list $numTests(Passed) $numTests(Skipped) $numTests(Failed)]
}
set ::counts {0 0 0}
set broken [tcltest::runAllTests]
lassign $::counts passed skipped failed
# a test file that stopped with an error counts once
if {$broken && $failed == 0} {
    set failed 1
}
foreach name $::missed {
    puts "listed miss (signoff/pending isotau:test:$name): [dict get $::listed $name]"
}
foreach name $::mended {
    puts "listed miss $name passes now; drop its row from signoff/pending"
}
puts "$passed passed, $failed failed, $skipped skipped"
if {$broken || $failed > 0 || $skipped > 0 || $passed == 0 || [llength $::mended] > 0} {
    exit 1
}
exit 0
