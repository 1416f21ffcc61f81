package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

set scratch [file join [temporaryDirectory] runner]
file delete -force $scratch
file mkdir $scratch

# SUITE FILES
set head {package require tcltest 2.5
namespace import ::tcltest::*
}
set good [string cat $head {test good-1 {two passing cases} {expr {1 + 1}} 2
test good-2 {} {string length abc} 3
cleanupTests
}]
set unloadable {package require nosuchpackage
}
set stops_midway [string cat $head {test midway-1 {passes before the error} {expr {2 * 2}} 4
error "midway stops here"
test midway-2 {never runs} {expr {2 * 3}} 6
cleanupTests
}]
set failing [string cat $head {test failing-1 {} {expr {1 + 1}} 3
cleanupTests
}]
set exits [string cat $head {test exits-1 {} {expr {1 + 2}} 3
exit 0
}]

# Writes a suite folder of NAME TEXT pairs and gives its path.
proc suite {folder args} {
    set path [file join $::scratch $folder]
    file mkdir $path
    foreach {name text} $args {
        set channel [open [file join $path $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $path
}

# RUN
# Runs all.tcl on FOLDER with OPTIONS in its own tclsh and gives its exit
# status, the summary line and the files it named as stopped.
proc run {folder args} {
    set command [list [info nameofexecutable] [file join $::root tests all.tcl] $folder {*}$args]
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error "all.tcl on $folder did not finish: $output"
        }
        set status [lindex $code 2]
    }

    set summary {}
    set stopped {}
    foreach line [split $output \n] {
        if {[regexp {^test file stopped with an error: (.*)$} $line -> name]} {
            lappend stopped $name
        } elseif {[regexp {^\d+ passed, \d+ failed, \d+ skipped} $line]} {
            set summary $line
        }
    }
    return [list $status $summary $stopped]
}

# CASES
test runner-1 {one good file passes} -body {
    run [suite one_good good.test $good]
} -result {0 {2 passed, 0 failed, 0 skipped} {}}

test runner-2 {two files that cannot load a package are counted and named} -body {
    run [suite two_unloadable good.test $good load_a.test $unloadable load_b.test $unloadable]
} -result {1 {2 passed, 2 failed, 0 skipped, 2 test files stopped with an error} {load_a.test load_b.test}}

test runner-3 {a file that stops after a passing case is counted and named} -body {
    run [suite stops_midway midway.test $stops_midway]
} -result {1 {1 passed, 1 failed, 0 skipped, 1 test file stopped with an error} midway.test}

test runner-4 {a failed case and a stopped file count once each} -body {
    run [suite fail_and_stop failing.test $failing load.test $unloadable]
} -result {1 {0 passed, 2 failed, 0 skipped, 1 test file stopped with an error} load.test}

test runner-5 {a stopped file still counts beside passing files on both sides} -body {
    run [suite stop_between a_good.test $good b_load.test $unloadable c_good.test $good]
} -result {1 {4 passed, 1 failed, 0 skipped, 1 test file stopped with an error} b_load.test}

test runner-6 {an empty folder fails} -body {
    run [suite empty]
} -result {1 {0 passed, 0 failed, 0 skipped} {}}

test runner-7 {a file that calls exit 0 is named and the run goes on} -body {
    run [suite exits a_exits.test $exits b_good.test $good]
} -result {1 {3 passed, 1 failed, 0 skipped, 1 test file stopped with an error} a_exits.test}

test runner-8 {a case that calls exit fails} -body {
    run [suite exits_in_case exits.test [string cat $head {test exits-2 {} {exit 0} {}
cleanupTests
}]]
} -result {1 {0 passed, 1 failed, 0 skipped} {}}

test runner-9 {separate interpreters are refused} -body {
    run [suite refused good.test $good] -singleproc 0
} -result {1 {} {}}

file delete -force $scratch
cleanupTests
