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
puts "$passed passed, $failed failed, $skipped skipped"
if {$broken || $failed > 0 || $skipped > 0 || $passed == 0} {
    exit 1
}
exit 0
