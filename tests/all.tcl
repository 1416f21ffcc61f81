package require tcltest 2.5

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]

# SUITE FOLDER
set folder [file join $root tests]
if {[llength $argv] > 0 && [file isdirectory [lindex $argv 0]]} {
    set folder [file normalize [lindex $argv 0]]
    set argv [lrange $argv 1 end]
}

tcltest::configure -testdir $folder -tmpdir [file join $root build tmp tests] -singleproc 1
file mkdir [file join $root build tmp tests]
tcltest::configure {*}$argv

# FAIL ON ANY FAILED TEST
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failed [expr {$numTests(Failed) > 0}]
}
set ::failed 0
tcltest::runAllTests
exit $::failed
