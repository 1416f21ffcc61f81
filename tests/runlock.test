package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require isotau::runlock

namespace eval runlock_test {
    variable work [file join [temporaryDirectory] runlock]
    variable count 0
    file delete -force $work
    file mkdir $work

    proc folder {} {
        variable work
        variable count
        file join $work run[incr count]
    }

    proc write {path text} {
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }

    proc contents {path} {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        return $text
    }

    proc lock_text {pid {host ""}} {
        if {$host eq ""} {
            set host [info hostname]
        }
        return "pid $pid\nhost $host\nsince 2020-01-01T00:00:00Z\ncommand /usr/bin/tclsh8.6 bin/isotau lib\n"
    }

    # Run a script and give back its error code and message
    proc failure {script} {
        if {![catch {uplevel 1 $script} message options]} {
            return [list NOERROR $message]
        }
        list [dict get $options -errorcode] $message
    }

    # Polls of 50 ms, 20 s at most
    proc wait_for {path} {
        for {set poll 0} {$poll < 400 && ![file exists $path]} {incr poll} {
            after 50
        }
        file exists $path
    }

    # STDERR CAPTURE
    # A channel transform on stderr keeps what the library prints.
    variable captured ""
    proc capture_transform {command channel args} {
        variable captured
        switch -- $command {
            initialize { return {initialize finalize write} }
            write {
                append captured [lindex $args 0]
                return ""
            }
            finalize { return }
        }
    }
    proc capture {script} {
        variable captured ""
        chan push stderr [namespace code capture_transform]
        try {
            uplevel 1 $script
        } finally {
            chan pop stderr
        }
        return $captured
    }

    # FAKE OPEN
    # A proc named open in the library's namespace is found before the
    # global one. Each call takes the next step of the plan: exists fails
    # as a taken lock, gone as a lock that was released, denied as a folder
    # that cannot be written, and real opens the file.
    variable plan {}
    proc fake_open {steps} {
        variable plan $steps
        proc ::isotau::runlock::open {args} {
            set steps $::runlock_test::plan
            set step [lindex $steps 0]
            set ::runlock_test::plan [lrange $steps 1 end]
            switch -- $step {
                exists {
                    return -code error -errorcode {POSIX EEXIST {file already exists}} \
                        "couldn't open \"[lindex $args 0]\": file already exists"
                }
                gone {
                    return -code error -errorcode {POSIX ENOENT {no such file or directory}} \
                        "couldn't open \"[lindex $args 0]\": no such file or directory"
                }
                denied {
                    return -code error -errorcode {POSIX EACCES {permission denied}} \
                        "couldn't open \"[lindex $args 0]\": permission denied"
                }
                default { return [::open {*}$args] }
            }
        }
    }
    proc real_open {} {
        rename ::isotau::runlock::open {}
    }
}

# ONE PROCESS
test take-1 {take makes the folder and a lock naming this process} -body {
    set folder [runlock_test::folder]
    set file [isotau::runlock::take $folder]
    set text [runlock_test::contents $file]
    isotau::runlock::release $folder
    list [expr {$file eq [file join $folder lock]}] \
        [regexp -line "^pid [pid]\$" $text] \
        [regexp -line "^host [info hostname]\$" $text] \
        [regexp -line {^since \d{4}-\d\d-\d\dT\d\d:\d\d:\d\dZ$} $text] \
        [regexp -line "^command [info nameofexecutable] " $text] \
        [llength [split [string trimright $text \n] \n]]
} -result {1 1 1 1 1 4}

test take-2 {release deletes the lock file} -body {
    set folder [runlock_test::folder]
    set file [isotau::runlock::take $folder]
    isotau::runlock::release $folder
    file exists $file
} -result 0

test take-3 {two takes and one release keep the lock, the second release deletes it} -body {
    set folder [runlock_test::folder]
    set file [isotau::runlock::take $folder]
    isotau::runlock::take $folder
    isotau::runlock::release $folder
    set kept [file exists $file]
    isotau::runlock::release $folder
    list $kept [file exists $file]
} -result {1 0}

test take-4 {a relative and an absolute name of one folder are one lock} -body {
    set folder [runlock_test::folder]
    isotau::runlock::take $folder
    set here [pwd]
    cd [file dirname $folder]
    try {
        isotau::runlock::take [file tail $folder]
        isotau::runlock::release [file tail $folder]
    } finally {
        cd $here
    }
    set kept [file exists [file join $folder lock]]
    isotau::runlock::release $folder
    list $kept [file exists [file join $folder lock]]
} -result {1 0}

# TWO PROCESSES
test held-1 {a lock held by a live child fails as held naming its pid, and is free once it ends} -body {
    set folder [runlock_test::folder]
    set marker [file join $runlock_test::work held-1.marker]
    set go [file join $runlock_test::work held-1.go]
    set child [file join $runlock_test::work held-1.tcl]
    runlock_test::write $child [join [list \
        [list lappend auto_path [file join $root lib]] \
        {package require isotau::runlock} \
        {lassign $argv folder marker go} \
        {isotau::runlock::take $folder} \
        {close [open $marker w]} \
        {for {set poll 0} {$poll < 400 && ![file exists $go]} {incr poll} { after 50 }} \
        {isotau::runlock::release $folder} \
        {puts released}] \n]
    set channel [open |[list [info nameofexecutable] $child $folder $marker $go 2>@1] r]
    set child_pid [pid $channel]

    set seen [runlock_test::wait_for $marker]
    lassign [runlock_test::failure {isotau::runlock::take $folder}] code message

    runlock_test::write $go ""
    set output [string trim [read $channel]]
    close $channel

    set file [isotau::runlock::take $folder]
    set after [regexp -line "^pid [pid]\$" [runlock_test::contents $file]]
    isotau::runlock::release $folder
    list $seen [lrange $code 0 2] [expr {[lindex $code 3] eq $folder}] \
        [string match "*pid $child_pid *" $message] [string match "*since *" $message] \
        [string match "*wait for that process to end or stop it*" $message] $output $after
} -result {1 {ISOTAU LOCK HELD} 1 1 1 1 released 1}

# STALE LOCKS
test stale-1 {a lock of a pid above pid_max is stale: taken, and stderr names the pid} -body {
    set folder [runlock_test::folder]
    set dead [expr {[string trim [runlock_test::contents /proc/sys/kernel/pid_max]] + 1}]
    runlock_test::write [file join $folder lock] [runlock_test::lock_text $dead]
    set printed [runlock_test::capture {set file [isotau::runlock::take $folder]}]
    set mine [regexp -line "^pid [pid]\$" [runlock_test::contents $file]]
    isotau::runlock::release $folder
    list $mine [string match "*$folder*" $printed] [string match "*pid $dead *" $printed] \
        [llength [split [string trimright $printed \n] \n]] [string index $printed end]
} -result [list 1 1 1 1 \n]

test stale-2 {a lock of a child that has ended is stale} -body {
    set folder [runlock_test::folder]
    set channel [open |[list sleep 0] r]
    set dead [pid $channel]
    close $channel
    runlock_test::write [file join $folder lock] [runlock_test::lock_text $dead]
    set printed [runlock_test::capture {isotau::runlock::take $folder}]
    isotau::runlock::release $folder
    string match "*pid $dead *" $printed
} -result 1

test stale-3 {a lock naming this pid that this process does not hold is stale} -body {
    set folder [runlock_test::folder]
    runlock_test::write [file join $folder lock] [runlock_test::lock_text [pid]]
    set printed [runlock_test::capture {isotau::runlock::take $folder}]
    isotau::runlock::release $folder
    list [string match "*pid [pid] *" $printed] [file exists [file join $folder lock]]
} -result {1 0}

test stale-4 {a lock of a live process on this host is held, not stale} -body {
    set folder [runlock_test::folder]
    runlock_test::write [file join $folder lock] [runlock_test::lock_text 1]
    lassign [runlock_test::failure {isotau::runlock::take $folder}] code message
    list [lrange $code 0 2] [expr {[lindex $code 3] eq $folder}] [string match "*pid 1 *" $message] \
        [file exists [file join $folder lock]]
} -result {{ISOTAU LOCK HELD} 1 1 1}

test stale-5 {a lock of a zombie, ended but not yet reaped, is stale} -body {
    set folder [runlock_test::folder]
    set zombie [exec sh -c {exit 0} &]
    set state ""
    for {set try 0} {$try < 200 && $state ne "Z"} {incr try} {
        after 10
        regexp {.*\)\s+(\S)} [runlock_test::contents /proc/$zombie/stat] -> state
    }
    runlock_test::write [file join $folder lock] [runlock_test::lock_text $zombie]
    set printed [runlock_test::capture {isotau::runlock::take $folder}]
    isotau::runlock::release $folder
    list $state [file exists /proc/$zombie] [string match "*pid $zombie *" $printed]
} -result {Z 1 1}

test stale-6 {running: this process runs, a missing pid does not} -body {
    set dead [expr {[string trim [runlock_test::contents /proc/sys/kernel/pid_max]] + 1}]
    list [isotau::runlock::running [pid]] [isotau::runlock::running $dead]
} -result {1 0}

# GARBLED LOCKS
foreach {name text} {
    empty {}
    no_pid "host vm\nsince 2020-01-01T00:00:00Z\ncommand tclsh\n"
    pid_abc "pid abc\nhost vm\nsince 2020-01-01T00:00:00Z\ncommand tclsh\n"
    pid_zero "pid 0\nhost vm\nsince 2020-01-01T00:00:00Z\ncommand tclsh\n"
    cut "pid 12345\nhost vm\nsince 2020-01-01T00:00:00Z\ncomm"
    no_newline "pid 12345\nhost vm\nsince 2020-01-01T00:00:00Z\ncommand tclsh"
    no_command "pid 12345\nhost vm\nsince 2020-01-01T00:00:00Z\n"
    unknown_line "pid 12345\nhost vm\nsince 2020-01-01T00:00:00Z\ncommand tclsh\nuser someone\n"
    two_pids "pid 12345\npid 12346\nhost vm\nsince 2020-01-01T00:00:00Z\ncommand tclsh\n"
} {
    test garbled-$name "a lock file ($name) fails as garbled and stays" -body {
        set folder [runlock_test::folder]
        set file [file join $folder lock]
        runlock_test::write $file $text
        lassign [runlock_test::failure {isotau::runlock::take $folder}] code message
        list [lrange $code 0 2] [expr {[lindex $code 3] eq $folder}] \
            [string match "*$file*" $message] \
            [string match "*delete it if no isotau process runs on $folder*" $message] \
            [expr {[runlock_test::contents $file] eq $text}]
    } -result {{ISOTAU LOCK GARBLED} 1 1 1 1}
}

test garbled-settle {a lock read empty and then whole is judged on the whole text} -body {
    set folder [runlock_test::folder]
    set file [file join $folder lock]
    runlock_test::write $file ""
    set whole [file join $runlock_test::work garbled-settle.lock]
    runlock_test::write $whole [runlock_test::lock_text 1]

    # The second read of the lock gets the whole text
    set runlock_test::reads {}
    set runlock_test::whole $whole
    rename ::isotau::runlock::read_text ::runlock_test::read_text
    proc ::isotau::runlock::read_text {path} {
        lappend ::runlock_test::reads $path
        if {[llength $::runlock_test::reads] > 1} {
            set path $::runlock_test::whole
        }
        ::runlock_test::read_text $path
    }
    try {
        lassign [runlock_test::failure {isotau::runlock::take $folder}] code message
    } finally {
        rename ::isotau::runlock::read_text {}
        rename ::runlock_test::read_text ::isotau::runlock::read_text
    }
    list [lrange $code 0 2] [string match "*pid 1 *" $message] \
        [expr {$runlock_test::reads eq [list $file $file]}] [runlock_test::contents $file]
} -result {{ISOTAU LOCK HELD} 1 1 {}}

# ANOTHER HOST
test host-1 {a lock of another host fails as held and names the host} -body {
    set folder [runlock_test::folder]
    set other [info hostname]-other
    runlock_test::write [file join $folder lock] [runlock_test::lock_text 424242 $other]
    lassign [runlock_test::failure {isotau::runlock::take $folder}] code message
    list [lrange $code 0 2] [string match "*pid 424242 on host $other *" $message] \
        [file exists [file join $folder lock]]
} -result {{ISOTAU LOCK HELD} 1 1}

# RETRIES
# Five exclusive creates a take. A lock that is gone at every read fails
# after the fifth, and one that is free at the fifth create is taken.
test retry-1 {a lock released before every read is taken at the fifth create} -body {
    set folder [runlock_test::folder]
    runlock_test::fake_open [list exists gone exists gone exists gone exists gone real]
    try {
        set file [isotau::runlock::take $folder]
    } finally {
        runlock_test::real_open
    }
    set mine [regexp -line "^pid [pid]\$" [runlock_test::contents $file]]
    isotau::runlock::release $folder
    set mine
} -result 1

test retry-2 {a lock released before every read fails after five creates} -body {
    set folder [runlock_test::folder]
    runlock_test::fake_open [list exists gone exists gone exists gone exists gone exists gone real]
    try {
        lassign [runlock_test::failure {isotau::runlock::take $folder}] code message
    } finally {
        set left $runlock_test::plan
        runlock_test::real_open
    }
    list [lrange $code 0 2] [string match "*could not be taken in 5 tries*" $message] $left \
        [file exists [file join $folder lock]]
} -result {{ISOTAU LOCK BUSY} 1 real 0}

test retry-3 {a create that fails for another reason stops at once} -body {
    set folder [runlock_test::folder]
    runlock_test::fake_open [list denied real]
    try {
        lassign [runlock_test::failure {isotau::runlock::take $folder}] code message
    } finally {
        set left $runlock_test::plan
        runlock_test::real_open
    }
    list [lrange $code 0 2] [string match "*permission denied*" $message] $left \
        [file exists [file join $folder lock]]
} -result {{ISOTAU LOCK CREATE} 1 real 0}

# WITH
test with-1 {with passes the script result and releases} -body {
    set folder [runlock_test::folder]
    set inside 0
    set result [isotau::runlock::with $folder {
        set inside [file exists [file join $folder lock]]
        expr {6 * 7}
    }]
    list $result $inside [file exists [file join $folder lock]]
} -result {42 1 0}

test with-2 {an error in the script passes with its code and the lock is released} -body {
    set folder [runlock_test::folder]
    set caught [catch {
        isotau::runlock::with $folder {
            error "deck not written" {} {ISOTAU TEST BOOM}
        }
    } message options]
    list $caught $message [dict get $options -errorcode] [file exists [file join $folder lock]] \
        [string match "*error \"deck not written\"*" [dict get $options -errorinfo]]
} -result {1 {deck not written} {ISOTAU TEST BOOM} 0 1}

test with-3 {nested with on one folder keeps the lock until the outer one ends} -body {
    set folder [runlock_test::folder]
    set states {}
    isotau::runlock::with $folder {
        isotau::runlock::with $folder {
            lappend states [file exists [file join $folder lock]]
        }
        lappend states [file exists [file join $folder lock]]
    }
    lappend states [file exists [file join $folder lock]]
} -result {1 1 0}

test with-4 {break and return in the script reach the caller} -body {
    set folder [runlock_test::folder]
    set turns 0
    foreach turn {1 2 3} {
        incr turns
        isotau::runlock::with $folder {
            break
        }
    }
    proc runlock_test::early {folder} {
        isotau::runlock::with $folder {
            return early
        }
        return late
    }
    list $turns [runlock_test::early $folder] [file exists [file join $folder lock]]
} -result {1 early 0}

test with-5 {a held folder fails before the script runs} -body {
    set folder [runlock_test::folder]
    runlock_test::write [file join $folder lock] [runlock_test::lock_text 1]
    set ran 0
    lassign [runlock_test::failure {isotau::runlock::with $folder {set ran 1}}] code message
    list [lrange $code 0 2] $ran [file exists [file join $folder lock]]
} -result {{ISOTAU LOCK HELD} 0 1}

# RELEASE
test release-1 {release of a folder not held fails} -body {
    set folder [runlock_test::folder]
    lindex [runlock_test::failure {isotau::runlock::release $folder}] 0
} -match glob -result {ISOTAU LOCK NOTHELD *}

test release-2 {release of a folder another process holds fails and leaves its lock} -body {
    set folder [runlock_test::folder]
    runlock_test::write [file join $folder lock] [runlock_test::lock_text 1]
    list [lrange [lindex [runlock_test::failure {isotau::runlock::release $folder}] 0] 0 2] \
        [file exists [file join $folder lock]]
} -result {{ISOTAU LOCK NOTHELD} 1}

test release-3 {a lock replaced while held is left in place and release fails} -body {
    set folder [runlock_test::folder]
    set file [isotau::runlock::take $folder]
    runlock_test::write $file [runlock_test::lock_text 1]
    lassign [runlock_test::failure {isotau::runlock::release $folder}] code message
    list [lrange $code 0 2] [string match "*pid 1 *" $message] [file exists $file] \
        [lindex [runlock_test::failure {isotau::runlock::release $folder}] 0 2]
} -result {{ISOTAU LOCK LOST} 1 1 NOTHELD}

test release-4 {a lock deleted while held makes release fail} -body {
    set folder [runlock_test::folder]
    set file [isotau::runlock::take $folder]
    file delete $file
    lrange [lindex [runlock_test::failure {isotau::runlock::release $folder}] 0] 0 2
} -result {ISOTAU LOCK LOST}

file delete -force $runlock_test::work
cleanupTests
