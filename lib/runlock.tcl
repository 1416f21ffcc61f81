package require Tcl 8.6

namespace eval ::isotau::runlock {
    variable held {}      ;# normalized folder -> count of takes in this process
    variable attempts 5   ;# exclusive creates per take
    variable settle 50    ;# ms before a garbled lock is read again

    namespace export take release with
}

# TAKE
proc ::isotau::runlock::take {folder} {
    variable held
    variable attempts
    variable settle
    set folder [file normalize $folder]
    set file [file join $folder lock]
    if {[dict exists $held $folder]} {
        dict incr held $folder
        return $file
    }
    file mkdir $folder
    live_check_works $file

    set garbled_once 0
    for {set attempt 1} {$attempt <= $attempts} {incr attempt} {
        if {![catch {open $file {WRONLY CREAT EXCL}} channel options]} {
            fill $file $channel
            dict set held $folder 1
            return $file
        }
        if {[lrange [dict get $options -errorcode] 0 1] ne {POSIX EEXIST}} {
            return -code error -errorcode [list ISOTAU LOCK CREATE $folder] \
                "run lock of $folder cannot be created: $channel"
        }

        # The holder may release between our create and this read
        if {[catch {read_text $file} text options]} {
            if {[lrange [dict get $options -errorcode] 0 1] eq {POSIX ENOENT}} {
                continue
            }
            return -code error -errorcode [list ISOTAU LOCK GARBLED $folder] \
                "run lock $file cannot be read: $text; delete it if no isotau process runs on $folder"
        }

        # A holder writes its lines just after the exclusive create, so an
        # unreadable lock is read once more after a short pause before it
        # is called garbled.
        if {[catch {parse $text} holder]} {
            if {!$garbled_once} {
                set garbled_once 1
                after $settle
                continue
            }
            return -code error -errorcode [list ISOTAU LOCK GARBLED $folder] \
                "run lock $file is garbled ($holder); delete it if no isotau process runs on $folder"
        }

        # Another host
        set pid [dict get $holder pid]
        if {[dict get $holder host] ne [info hostname]} {
            return -code error -errorcode [list ISOTAU LOCK HELD $folder] \
                "run folder $folder is held by pid $pid on host [dict get $holder host]\
                ([dict get $holder command]) since [dict get $holder since]; its process\
                cannot be checked from [info hostname]. Wait for that process to end or stop it,\
                and delete $file if it no longer runs."
        }

        # Live holder on this host
        # Our own pid in a lock this process does not hold was left by an
        # earlier process that had the same pid, so it is stale.
        if {$pid != [pid] && [running $pid]} {
            return -code error -errorcode [list ISOTAU LOCK HELD $folder] \
                "run folder $folder is held by pid $pid ([dict get $holder command])\
                since [dict get $holder since]; wait for that process to end or stop it"
        }

        # Stale lock
        # Delete only the lock just read. Another process may have broken
        # the same stale lock and taken a fresh one in the meantime.
        if {![catch {read_text $file} again] && $again eq $text} {
            file delete -- $file
            puts stderr "run lock of $folder was stale (pid $pid no longer runs); taken over"
        }
    }
    return -code error -errorcode [list ISOTAU LOCK BUSY $folder] \
        "run lock of $folder could not be taken in $attempts tries, because its lock file\
        kept coming and going; run again"
}

# RELEASE
# A zombie has ended, though its /proc entry stays until its parent reaps
# it; an orphan left by a stopped make can wait a second or more for that.
proc ::isotau::runlock::running {pid} {
    if {[catch {
        set channel [open /proc/$pid/stat r]
        set stat [read $channel]
        close $channel
    }]} {
        return 0
    }
    if {![regexp {.*\)\s+(\S)} $stat -> state]} {
        return 1
    }
    expr {$state ne "Z"}
}

proc ::isotau::runlock::release {folder} {
    variable held
    set folder [file normalize $folder]
    set file [file join $folder lock]
    if {![dict exists $held $folder]} {
        return -code error -errorcode [list ISOTAU LOCK NOTHELD $folder] \
            "run folder $folder is not held by this process"
    }
    set count [dict get $held $folder]
    if {$count > 1} {
        dict set held $folder [expr {$count - 1}]
        return
    }
    dict unset held $folder

    # Never delete a lock that names someone else
    if {[catch {parse [read_text $file]} holder]} {
        return -code error -errorcode [list ISOTAU LOCK LOST $folder] \
            "run lock $file of this process was deleted or changed while held ($holder)"
    }
    if {[dict get $holder pid] != [pid] || [dict get $holder host] ne [info hostname]} {
        return -code error -errorcode [list ISOTAU LOCK LOST $folder] \
            "run lock $file now names pid [dict get $holder pid] on [dict get $holder host],\
            not this process; left in place"
    }
    file delete -- $file
    return
}

# WITH
# catch and a raised -level pass break, continue and return of the script
# on to the caller, which try/finally inside a proc would not.
proc ::isotau::runlock::with {folder script} {
    take $folder
    catch {uplevel 1 $script} result options
    release $folder
    dict incr options -level
    return -options $options $result
}

# LOCK FILE
proc ::isotau::runlock::fill {file channel} {
    set command [list [info nameofexecutable]]
    if {[info exists ::argv0]} {
        lappend command $::argv0
    }
    if {[info exists ::argv]} {
        lappend command {*}$::argv
    }
    set command [regsub -all {[[:cntrl:]]} [join $command " "] " "]
    set since [clock format [clock seconds] -format %Y-%m-%dT%H:%M:%SZ -gmt 1]
    set text "pid [pid]\nhost [info hostname]\nsince $since\ncommand $command\n"
    if {[catch {puts -nonewline $channel $text; close $channel} message]} {
        catch {close $channel}
        file delete -- $file
        return -code error "run lock $file cannot be written: $message"
    }
}

proc ::isotau::runlock::read_text {file} {
    set channel [open $file r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc ::isotau::runlock::parse {text} {
    if {$text eq ""} {
        error "empty"
    }
    if {[string index $text end] ne "\n"} {
        error "last line cut"
    }
    set holder {}
    foreach line [split [string range $text 0 end-1] \n] {
        if {![regexp {^(pid|host|since|command) (\S.*)$} $line -> key value]} {
            error "unknown line \"$line\""
        }
        if {[dict exists $holder $key]} {
            error "$key given twice"
        }
        dict set holder $key $value
    }
    foreach key {pid host since command} {
        if {![dict exists $holder $key]} {
            error "no $key line"
        }
    }
    if {![regexp {^[1-9][0-9]*$} [dict get $holder pid]]} {
        error "pid \"[dict get $holder pid]\" is not a number"
    }
    if {![regexp {^\d{4}-\d\d-\d\dT\d\d:\d\d:\d\dZ$} [dict get $holder since]]} {
        error "since \"[dict get $holder since]\" is not a UTC time"
    }
    return $holder
}

# A holder is judged live by its /proc entry, so without /proc every lock
# would look stale.
proc ::isotau::runlock::live_check_works {file} {
    if {![file exists /proc/[pid]]} {
        return -code error -errorcode [list ISOTAU LOCK CHECK [file dirname $file]] \
            "run lock $file cannot be checked: /proc/[pid] of this process is missing"
    }
}

package provide isotau::runlock 1.0
