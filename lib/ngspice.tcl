package require Tcl 8.6
package require sha256
package require isotau::deck
package require isotau::runlock

namespace eval ::isotau::ngspice {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable last {}
    variable spiceinit "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

    # Log lines that mean the run cannot be trusted
    variable error_patterns {
        {^\s*error( on |:)}
        {error:}
        {timestep too small}
        {simulation\(s\) aborted}
        {no such command}
        {unknown parameter}
        {cannot open}
        {can't open}
        {could not find}
        {not available or has zero length}
        {failed}
    }
    namespace export version inputs key run result
}

# TOOL
proc ::isotau::ngspice::executable {} {
    global env
    if {[info exists env(PATH)]} {
        foreach folder [split $env(PATH) :] {
            if {$folder eq ""} {
                set folder .
            }
            set path [file join $folder ngspice]
            if {[file isfile $path] && [file executable $path]} {
                return [file normalize $path]
            }
        }
    }
    error "ngspice not found on PATH"
}

proc ::isotau::ngspice::version {} {
    set path [executable]
    if {[catch {exec $path -v 2>@1} output]} {
        error "$path -v failed: $output"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {ngspice[- ]?[0-9]} $line]} {
            return [string trim [string trimleft $line "* "]]
        }
    }
    error "$path -v printed no version line"
}

# INPUT FILES
proc ::isotau::ngspice::inputs {deck} {
    set deck [file normalize $deck]
    if {![file isfile $deck]} {
        error "deck not found: $deck"
    }
    set found {}
    set seen {}
    set spiceinit [file join [file dirname $deck] .spiceinit]
    if {[file isfile $spiceinit]} {
        lappend found $spiceinit
    }
    follow $deck "" found seen "" 1
    return $found
}

# Walks one file, or one .lib section of it, and every file it pulls in.
# Relative paths are taken from the including file's folder, as ngspice does.
proc ::isotau::ngspice::follow {file section found_name seen_name {caller ""} {title 0}} {
    upvar 1 $found_name found $seen_name seen
    set channel [open $file r]
    set text [read $channel]
    close $channel

    set folder [file dirname $file]
    set section [string tolower $section]
    set inside ""
    set control 0
    set present 0

    # Only the cards that select files or blocks, found in one pass because
    # model files run to megabytes
    set number 1
    set counted 0
    set cards {^[ \t]*\.(?:include|inc|lib|endl|control|endc)(?:[ \t].*)?$}
    foreach match [regexp -all -inline -indices -line -nocase $cards $text] {
        lassign $match start end
        incr number [regexp -all \n [string range $text $counted [expr {$start - 1}]]]
        set counted $start
        if {$title && $number == 1} {
            continue
        }
        set line [string range $text $start $end]
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$control} {
            if {$first eq ".endc"} {
                set control 0
            }
            continue
        }
        switch -- $first {
            .control {
                set control 1
                continue
            }
            .endl {
                set inside ""
                continue
            }
        }
        set quoted [regexp {^["']} [lindex $words 1]]
        if {$first eq ".lib" && [llength $words] == 2 && !$quoted} {
            set inside [string tolower [lindex $words 1]]
            if {$inside eq $section} {
                set present 1
            }
            continue
        }
        if {$inside ne $section} {
            continue
        }
        switch -- $first {
            .include - .inc {
                set path [::isotau::deck::card_path $line $file $number]
                visit [file join $folder $path] "" $file $number found seen
            }
            .lib {
                lassign [::isotau::deck::card_path $line $file $number 1] path called
                visit [file join $folder $path] $called $file $number found seen
            }
        }
    }
    if {$section ne "" && !$present} {
        error "section $section not found in $file$caller"
    }
}

proc ::isotau::ngspice::visit {path section from number found_name seen_name} {
    upvar 1 $found_name found $seen_name seen
    set path [file normalize $path]
    if {![file isfile $path]} {
        error "$from line $number: included file not found: $path"
    }
    if {$path ni $found} {
        lappend found $path
    }
    set mark [list $path [string tolower $section]]
    if {[dict exists $seen $mark]} {
        return
    }
    dict set seen $mark 1
    follow $path $section found seen " (called from $from line $number)"
}

# CACHE KEY
# Files inside the deck's folder are hashed under their name alone, so a deck
# gets the same key in any run folder. The checkout's own path (ROOT, by
# default the one holding this package) is hashed as a mark in the deck text
# and in file names, so a copied checkout hits the same entries; the files'
# contents are hashed all the same.
proc ::isotau::ngspice::key {deck {checkout ""}} {
    variable root
    if {$checkout eq ""} {
        set checkout $root
    }
    set base [file normalize $checkout]/
    set deck [file normalize $deck]
    set files [inputs $deck]
    set folder [file dirname $deck]/

    set token [::sha2::SHA256Init]
    hash_part $token "isotau run key 2" [encoding convertto utf-8 [version]]
    hash_part $token deck [string map [list [encoding convertto utf-8 $base] <root>/] [contents $deck]]
    foreach file $files {
        set name $file
        if {[string first $folder $file] == 0} {
            set name [string range $file [string length $folder] end]
        } elseif {[string first $base $file] == 0} {
            set name <root>/[string range $file [string length $base] end]
        }
        hash_part $token [encoding convertto utf-8 $name] [contents $file]
    }
    ::sha2::Hex [::sha2::SHA256Final $token]
}

proc ::isotau::ngspice::hash_part {token name data} {
    ::sha2::SHA256Update $token "$name\n[string length $data]\n"
    ::sha2::SHA256Update $token $data
}

proc ::isotau::ngspice::contents {file} {
    set channel [open $file rb]
    set data [read $channel]
    close $channel
    return $data
}

# RUN
# The run folder is locked before its deck is written, so a second process on
# the same folder stops naming the holder.
proc ::isotau::ngspice::run {folder text args} {
    set folder [file normalize $folder]
    ::isotau::runlock::with $folder {
        set records [RunLocked $folder $text {*}$args]
    }
    return $records
}

proc ::isotau::ngspice::RunLocked {folder text args} {
    variable root
    variable last
    variable spiceinit
    global env

    set expect {}
    set cache ""
    foreach {option value} $args {
        switch -- $option {
            -expect { set expect $value }
            -cache { set cache $value }
            default { error "ngspice::run: unknown option '$option' (use -expect or -cache)" }
        }
    }
    if {[llength $args] % 2} {
        error "ngspice::run: option [lindex $args end] has no value"
    }
    if {$cache eq ""} {
        if {[info exists env(ISOTAU_CACHE)] && $env(ISOTAU_CACHE) ne ""} {
            set cache $env(ISOTAU_CACHE)
        } else {
            set cache [file join $root build cache]
        }
    }
    set cache [file normalize $cache]

    # RUN FOLDER
    set folder [file normalize $folder]
    file mkdir $folder
    set deck [file join $folder deck.sp]
    set log [file join $folder run.log]
    set result_file [file join $folder result.tcl]
    file delete -- $log $result_file
    if {[string index $text end] ne "\n"} {
        append text \n
    }
    write_file $deck $text
    write_file [file join $folder .spiceinit] $spiceinit
    if {[catch {key $deck} key]} {
        return -code error -errorcode [list ISOTAU NGSPICE INPUT $folder] \
            "ngspice run in $folder: $key"
    }
    set last [dict create folder $folder key $key cached 0]

    # CACHE HIT
    # Results are parsed again from the stored log, so only a log whose
    # checksum holds can give them.
    set entry [file join $cache $key.log]
    if {[file exists $entry]} {
        if {[catch {entry_log $entry} stored]} {
            report "cache entry $entry: $stored; deleted, running again"
            file delete -- $entry
        } else {
            write_bytes $log $stored
            set records [parse $stored $folder 0]
            check_expect $folder $records $expect
            write_file $result_file [result_text $records]
            dict set last cached 1
            return $records
        }
    }

    # FRESH RUN
    # stdbuf keeps stdout line buffered, so that stderr lines cannot land in
    # the middle of a printed number. Make passes SIGTERM to this process
    # alone, so setpriv has the kernel kill ngspice when this process ends,
    # whatever ends it. The shell stops if this process ended before the
    # signal was armed.
    set status 0
    set program [executable]
    set guard {[ "$PPID" = "$1" ] || exit 125; shift; exec "$@"}
    set command [list setpriv --pdeathsig KILL -- sh -c $guard sh [pid] \
        env -C $folder stdbuf -oL $program -b deck.sp]
    if {[catch {exec {*}$command >& $log} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set status [lindex $code 2] }
            CHILDKILLED { set status "signal [lindex $code 2]" }
            default {
                return -code error -errorcode [list ISOTAU NGSPICE EXIT $folder] \
                    "ngspice run in $folder could not start: $message"
            }
        }
    }
    set records [parse [contents $log] $folder $status]
    check_expect $folder $records $expect
    write_file $result_file [result_text $records]

    # STORE
    # Parallel jobs may store the same key, so each writes under its own name
    # and renames, which replaces an entry whole.
    file mkdir $cache
    set unique [pid].[clock microseconds]
    write_bytes $entry.$unique [entry_text [contents $log]]
    file rename -force -- $entry.$unique $entry
    return $records
}

# CACHE ENTRIES
# An entry is the run's log under one line that gives its SHA-256 and size.
proc ::isotau::ngspice::entry_text {log} {
    return "isotau cache entry sha256 [::sha2::sha256 -hex -- $log] bytes [string length $log]\n$log"
}

proc ::isotau::ngspice::entry_log {entry} {
    set data [contents $entry]
    set end [string first \n $data]
    if {$end < 0 || ![regexp {^isotau cache entry sha256 ([0-9a-f]{64}) bytes ([0-9]+)$} \
            [string range $data 0 [expr {$end - 1}]] -> sum size]} {
        error "first line is not 'isotau cache entry sha256 HEX bytes N'"
    }
    set log [string range $data [expr {$end + 1}] end]
    if {[string length $log] != $size} {
        error "log holds [string length $log] bytes, its header says $size"
    }
    if {[::sha2::sha256 -hex -- $log] ne $sum} {
        error "checksum of the log fails"
    }
    return $log
}

proc ::isotau::ngspice::report {message} {
    puts stderr "isotau: $message"
}

# LOG PARSING
proc ::isotau::ngspice::parse {text folder {status 0}} {
    variable error_patterns
    set records {}
    set problems {}
    set record ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line "\r"]

        # Problem lines
        set lower [string tolower $line]
        if {([string first failed $lower] >= 0 && [string first meas $lower] >= 0)
            || [regexp {^\s*error:\s*measure} $lower]} {
            lappend problems [list MEASURE $number $line]
            continue
        }
        set bad 0
        foreach pattern $error_patterns {
            if {[regexp $pattern $lower]} {
                set bad 1
                break
            }
        }
        if {$bad} {
            lappend problems [list LOG $number $line]
            continue
        }

        # Values of an open record
        if {$record ne ""} {
            if {[regexp {^([^\s=]+) = (\S+)$} $line -> name value]} {
                dict incr record printed
                # A vector from another plot prints as plot.name
                regexp {^[A-Za-z][A-Za-z0-9_]*\.(.+)$} $name -> name
                if {![regexp {^[-+]?([0-9]*)\.?([0-9]*)([eE][-+]?[0-9]+)?$} $value -> whole fraction]
                    || "$whole$fraction" eq ""} {
                    lappend problems [list PARSE $number "value of $name is not a number: $line"]
                } elseif {[string length $whole$fraction] < 16} {
                    # ngspice prints negative values with one digit fewer
                    lappend problems [list PARSE $number "value of $name has fewer than 16 digits (set numdgt=16 before print): $line"]
                } elseif {[dict exists $record values $name]} {
                    lappend problems [list PARSE $number "$name printed twice for one RESULT: $line"]
                } else {
                    dict set record values $name $value
                }
                continue
            }
            lappend records [close_record $record problems]
            set record ""
        }

        if {[regexp {^RESULT(\s.*)?$} $line -> words]} {
            set words [regexp -all -inline {\S+} $words]
            if {[llength $words] == 0} {
                lappend problems [list PARSE $number "RESULT without a key"]
                continue
            }
            set record [dict create key $words values {} line $number printed 0]
        }
    }
    if {$record ne ""} {
        lappend records [close_record $record problems]
    }

    set shown ""
    if {[llength $problems] > 0} {
        lassign [lindex $problems 0] kind number line
        set shown "run.log line $number: [string trim $line]"
        if {[llength $problems] > 1} {
            append shown " (and [expr {[llength $problems] - 1}] more)"
        }
    }
    if {$status ne "0"} {
        set message "ngspice run in $folder ended with exit status $status"
        if {$shown ne ""} {
            append message ", $shown"
        }
        return -code error -errorcode [list ISOTAU NGSPICE EXIT $folder] $message
    }
    foreach kind {MEASURE LOG PARSE} what {"failed measure" "ngspice error" "unparsed result"} {
        foreach problem $problems {
            if {[lindex $problem 0] eq $kind} {
                lassign $problem kind number line
                set message "ngspice run in $folder: $what at run.log line $number: [string trim $line]"
                if {[llength $problems] > 1} {
                    append message " ([llength $problems] problem lines in all)"
                }
                return -code error -errorcode [list ISOTAU NGSPICE $kind $folder] $message
            }
        }
    }
    return $records
}

proc ::isotau::ngspice::close_record {record problems_name} {
    upvar 1 $problems_name problems
    if {[dict get $record printed] == 0} {
        lappend problems [list PARSE [dict get $record line] \
            "RESULT [dict get $record key] has no values after it"]
    }
    dict create key [dict get $record key] values [dict get $record values]
}

proc ::isotau::ngspice::check_expect {folder records expect} {
    set keys {}
    foreach record $records {
        dict set keys [dict get $record key] 1
    }
    set missing {}
    foreach wanted $expect {
        set wanted [regexp -all -inline {\S+} $wanted]
        if {![dict exists $keys $wanted]} {
            lappend missing "RESULT $wanted"
        }
    }
    if {[llength $missing] > 0} {
        return -code error -errorcode [list ISOTAU NGSPICE EXPECT $folder] \
            "ngspice run in $folder printed no [join $missing {, no }]"
    }
}

# RESULT FILES
proc ::isotau::ngspice::result_text {records} {
    set text ""
    foreach record $records {
        append text [list $record] \n
    }
    return $text
}

proc ::isotau::ngspice::result_records {file} {
    if {![file isfile $file]} {
        error "result file not found: $file"
    }
    set text [contents $file]
    if {[catch {llength $text}]} {
        error "$file is not a list of RESULT records"
    }
    set number 0
    foreach record $text {
        incr number
        if {[catch {dict size $record} size] || $size != 2
            || ![dict exists $record key] || ![dict exists $record values]
            || [catch {dict size [dict get $record values]}]} {
            error "$file record $number is not {key WORDS values {NAME NUMBER ...}}"
        }
    }
    lrange $text 0 end
}

proc ::isotau::ngspice::result {folder} {
    result_records [file join $folder result.tcl]
}

proc ::isotau::ngspice::write_bytes {path data} {
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
}

proc ::isotau::ngspice::write_file {path text} {
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
}

package provide isotau::ngspice 1.0
