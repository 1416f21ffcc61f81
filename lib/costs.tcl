package require Tcl 8.6
package require isotau::report
package provide isotau::costs 1.0

namespace eval ::isotau::costs {
    variable cell sky130_fd_sc_hd__dfxtp_1
    variable corner tt_025C_1v80
    variable kinds {delay constraint pulse metastability capacitance leakage sensitise}
    variable budget 10.0        ;# core-minutes, metastability left out
    variable point_limit 10.0   ;# mean transients a constraint table point
    variable table_points 9     ;# constraint tables at tt are 3 x 3
    variable parse_repeats 3    ;# reads of the Liberty file by each reader
    variable parse_heading "## Liberty parse"
    variable folder [file dirname [file normalize [info script]]]
    namespace export kind read_cpu transients measure totals verdicts report wrapper \
        parse_bench parse_line parse_section replace_section
}

# KINDS
proc ::isotau::costs::kind {analysis} {
    variable kinds
    switch -glob -- $analysis {
        delay_* { return delay }
        setup_* - hold_* - recovery_* - removal_* { return constraint }
        pulse_* { return pulse }
        meta_* { return metastability }
        capacitance - leakage - sensitise { return $analysis }
    }
    error "analysis folder $analysis is of no known kind ([join $kinds {, }])"
}

# CPU LOG
# One line for each ngspice process, written by the wrapper once the process
# has ended: folder, exit status, user and system seconds, separated by tabs.
proc ::isotau::costs::read_cpu {file} {
    if {![file isfile $file]} {
        error "no CPU log $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    if {[string index $text end] eq "\n"} {
        set text [string range $text 0 end-1]
    }

    set runs {}
    set number 0
    set seconds {^[0-9]+(\.[0-9]+)?$}
    foreach line [split $text \n] {
        incr number
        set fields [split $line \t]
        lassign $fields folder status user system
        if {[llength $fields] != 4 || $folder eq "" || [file pathtype $folder] ne "absolute"
                || ![string is integer -strict $status]
                || ![regexp $seconds $user] || ![regexp $seconds $system]} {
            error "CPU log $file line $number does not parse: '$line'"
        }
        set folder [file normalize $folder]

        # A second run overwrites the run.log of the first, so its
        # transients could not be counted.
        if {[dict exists $runs $folder]} {
            error "CPU log $file line $number: a second ngspice run in $folder, whose run.log keeps only the last"
        }
        dict set runs $folder [dict create status $status seconds [expr {$user + $system}] line $number]
    }
    return $runs
}

# TRANSIENTS
# ngspice prints one "No. of Data Rows" line for every transient or
# operating point that it runs.
proc ::isotau::costs::transients {log} {
    if {![file isfile $log]} {
        error "missing run.log: $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set count [regexp -all -line {^\s*No\. of Data Rows\s*:\s*[0-9]+} $text]
    if {$count == 0} {
        error "$log has no 'No. of Data Rows' line, so no transient or operating point was run"
    }
    return $count
}

proc ::isotau::costs::run_logs {folder} {
    set found {}
    foreach path [lsort [glob -nocomplain -directory $folder *]] {
        if {[file isdirectory $path]} {
            lappend found {*}[run_logs $path]
        } elseif {[file tail $path] eq "run.log"} {
            lappend found $path
        }
    }
    return $found
}

proc ::isotau::costs::inside {runs folder} {
    set prefix $runs/
    if {[string first $prefix $folder] != 0} {
        return ""
    }
    string range $folder [string length $prefix] end
}

# RESULT FILES
proc ::isotau::costs::result_of {file} {
    if {![file isfile $file]} {
        error "missing result.tcl: $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set interp [interp create -safe]
    try {
        if {[catch {$interp eval $text} message]} {
            error "$file does not read as Tcl: $message"
        }
        if {![$interp eval {info exists result}]} {
            error "$file sets no result"
        }
        set result [$interp eval {set result}]
    } finally {
        interp delete $interp
    }
    if {[catch {dict size $result}]} {
        error "result in $file is not a dictionary"
    }
    return $result
}

# Per-point transients of one constraint table, or an empty list when its
# result.tcl gives the total alone.
proc ::isotau::costs::point_transients {file} {
    variable table_points
    set result [result_of $file]
    if {[dict exists $result values]} {
        set points 0
        foreach row [dict get $result values] {
            incr points [llength $row]
        }
        if {$points != $table_points} {
            error "constraint table in $file has $points points, not $table_points"
        }
    }
    if {![dict exists $result point_transients]} {
        return {}
    }
    set counts [dict get $result point_transients]
    if {[llength $counts] != $table_points} {
        error "point_transients in $file holds [llength $counts] numbers, not $table_points"
    }
    foreach count $counts {
        if {![string is integer -strict $count] || $count < 0} {
            error "point_transients in $file holds '$count', which is not a count"
        }
    }
    return $counts
}

# MEASUREMENT
# RUNS is the cell's folder under build/runs/CORNER. Every CPU line must name
# a folder under it that holds a run.log, and every run.log must have its CPU
# line.
proc ::isotau::costs::measure {runs cpu_file} {
    variable kinds
    set runs [file normalize $runs]
    if {![file isdirectory $runs]} {
        error "no run folder $runs"
    }
    set cpu [read_cpu $cpu_file]

    # PROCESSES
    dict for {folder run} $cpu {
        set where "CPU log $cpu_file line [dict get $run line]"
        if {[inside $runs $folder] eq ""} {
            error "$where: ngspice ran in $folder, outside $runs"
        }
        if {![file isfile [file join $folder run.log]]} {
            error "$where: missing run.log in $folder"
        }
        if {[dict get $run status] != 0} {
            error "$where: ngspice exited [dict get $run status] in $folder"
        }
    }

    # RUN LOGS
    set analyses {}
    foreach log [run_logs $runs] {
        set folder [file dirname $log]
        set relative [inside $runs $folder]
        if {$relative eq ""} {
            error "run.log outside an analysis folder: $log"
        }
        if {![dict exists $cpu $folder]} {
            error "$folder has a run.log but no line in the CPU log $cpu_file"
        }
        set analysis [lindex [file split $relative] 0]
        if {![dict exists $analyses $analysis]} {
            dict set analyses $analysis [dict create kind [kind $analysis] runs 0 transients 0 \
                seconds 0.0 points {}]
        }
        dict set analyses $analysis runs [expr {[dict get $analyses $analysis runs] + 1}]
        dict set analyses $analysis transients \
            [expr {[dict get $analyses $analysis transients] + [transients $log]}]
        dict set analyses $analysis seconds \
            [expr {[dict get $analyses $analysis seconds] + [dict get $cpu $folder seconds]}]
    }
    if {[dict size $analyses] == 0} {
        error "no run.log under $runs"
    }

    # CONSTRAINT POINTS
    dict for {analysis data} $analyses {
        if {[dict get $data kind] eq "constraint"} {
            dict set analyses $analysis points \
                [point_transients [file join $runs $analysis result.tcl]]
        }
    }

    # Kind order, then name
    set sorted {}
    foreach kind $kinds {
        foreach analysis [lsort [dict keys $analyses]] {
            if {[dict get $analyses $analysis kind] eq $kind} {
                dict set sorted $analysis [dict get $analyses $analysis]
            }
        }
    }
    return $sorted
}

# TOTALS
# "all" holds every analysis, "base" all but metastability.
proc ::isotau::costs::totals {analyses} {
    variable kinds
    variable table_points
    set zero [dict create runs 0 transients 0 seconds 0.0]
    set totals [dict create all $zero base $zero kinds {}]
    foreach kind $kinds {
        dict set totals kinds $kind [dict merge $zero {analyses 0}]
    }
    set tables 0
    set constraint 0
    set listed {}
    set counts {}

    dict for {analysis data} $analyses {
        set kind [dict get $data kind]
        set scopes [list all [list kinds $kind]]
        if {$kind ne "metastability"} {
            lappend scopes base
        }
        foreach scope $scopes {
            dict set totals {*}$scope runs [expr {[dict get $totals {*}$scope runs] + [dict get $data runs]}]
            dict set totals {*}$scope transients \
                [expr {[dict get $totals {*}$scope transients] + [dict get $data transients]}]
            dict set totals {*}$scope seconds \
                [expr {[dict get $totals {*}$scope seconds] + [dict get $data seconds]}]
        }
        dict set totals kinds $kind analyses [expr {[dict get $totals kinds $kind analyses] + 1}]
        if {$kind eq "constraint"} {
            incr tables
            incr constraint [dict get $data transients]
            if {[llength [dict get $data points]] > 0} {
                lappend listed $analysis
                lappend counts {*}[dict get $data points]
            }
        }
    }
    foreach scope {all base} {
        dict set totals $scope minutes [expr {[dict get $totals $scope seconds] / 60.0}]
    }

    # CONSTRAINT POINTS
    if {$tables == 0} {
        error "no constraint table was run, so there are no transients a point to give"
    }
    dict set totals constraint [dict create tables $tables transients $constraint \
        per_point [expr {double($constraint) / ($tables * $table_points)}] listed $listed]
    if {[llength $counts] > 0} {
        dict set totals constraint listed_mean [expr {[tcl::mathop::+ {*}$counts] / double([llength $counts])}]
        dict set totals constraint listed_largest [largest $counts]
    }
    return $totals
}

proc ::isotau::costs::largest {counts} {
    if {[llength $counts] == 0} {
        error "largest of no counts"
    }
    tcl::mathfunc::max {*}$counts
}

# TARGETS
proc ::isotau::costs::within {value limit} {
    expr {$value <= $limit}
}

proc ::isotau::costs::verdicts {totals} {
    variable budget
    variable point_limit
    set minutes [dict get $totals base minutes]
    set per_point [dict get $totals constraint per_point]
    dict create \
        budget [dict create value $minutes met [within $minutes $budget]] \
        points [dict create value $per_point met [within $per_point $point_limit]]
}

# REPORT
# RUNS is a list of run dictionaries, before first when there is one: label,
# described (the commit and whether the tree had changes), commit_date,
# run_date, wall, cores, jobs and analyses (from measure).
proc ::isotau::costs::report {runs {parse {}}} {
    variable cell
    variable corner
    variable budget
    variable point_limit
    variable table_points
    if {[llength $runs] == 0} {
        error "no run to report"
    }
    foreach run $runs {
        foreach key {label described commit_date run_date wall cores jobs analyses} {
            if {![dict exists $run $key]} {
                error "run [expr {[dict exists $run label] ? [dict get $run label] : {}}] has no $key"
            }
        }
    }
    set short [string map {sky130_fd_sc_hd__ {}} $cell]
    set jobs [dict get [lindex $runs end] jobs]
    set totals [lmap run $runs {totals [dict get $run analyses]}]
    set verdicts [lmap total $totals {verdicts $total}]
    set names [lmap run $runs {format "%s (%s)" [dict get $run label] [dict get $run described]}]

    set text "Generated by `make bench` (bin/bench) from the runs below; do not edit.\n\n"
    append text "# Characterisation cost of $short at $corner\n\n"
    append text "We characterise $cell at $corner with `make -j$jobs lib CELLS=$short CORNER=$corner`\
        in a scratch tree of each commit under build/bench/, which starts with an empty build/ and\
        an empty run cache, so every analysis runs ngspice afresh.\n\n"
    append text "- Core-seconds are the user and system CPU time of each ngspice process, read by a\
        wrapper placed first on PATH once the process has ended. Wall time does not enter them.\n"
    append text "- Transients are the `No. of Data Rows` lines of the run.log files. ngspice prints one\
        for every transient or operating point that it runs (leakage runs operating points).\n"
    append text "- An analysis is a folder under build/runs/$corner/$cell/, its subfolders (such as\
        probe/, dense/ and states/) included, and an ngspice run is one process.\n"
    append text "- The wall time is that of the whole make, extraction and discovery included.\n\n"

    # TARGETS
    append text "## Targets\n\n"
    set budget_words {}
    set point_words {}
    foreach name $names verdict $verdicts {
        lappend budget_words [format "%s %.2f core-minutes, %s" $name \
            [dict get $verdict budget value] [met_word [dict get $verdict budget met]]]
        lappend point_words [format "%s %.2f, %s" $name \
            [dict get $verdict points value] [met_word [dict get $verdict points met]]]
    }
    append text [format "- Budget of %s core-minutes for %s at tt without metastability: %s.\n" \
        [number $budget] $short [join $budget_words "; "]]
    append text [format "- At most %s transients a constraint table point on average: %s.\n\n" \
        [number $point_limit] [join $point_words "; "]]

    # COMPARISON
    if {[llength $runs] == 2} {
        lassign $totals first second
        lassign $runs before after
        append text "## Comparison\n\n"
        append text "| total | before ([dict get $before described]) | after ([dict get $after described]) | after / before |\n"
        append text "|---|---|---|---|\n"
        foreach {label path pattern} {
            "ngspice runs" {all runs} %d
            "transients" {all transients} %d
            "transients without metastability" {base transients} %d
            "core-seconds" {all seconds} %.1f
            "core-seconds without metastability" {base seconds} %.1f
            "core-minutes without metastability" {base minutes} %.2f
            "constraint transients a point" {constraint per_point} %.2f
        } {
            append text [row $label [format $pattern [dict get $first {*}$path]] \
                [format $pattern [dict get $second {*}$path]] \
                [ratio [dict get $first {*}$path] [dict get $second {*}$path]]]
        }
        append text [row "wall time of make (s)" [format %.0f [dict get $before wall]] \
            [format %.0f [dict get $after wall]] [ratio [dict get $before wall] [dict get $after wall]]]
        append text \n
    } else {
        append text "No before run was asked for (BENCH_BEFORE=none), so there is no comparison.\n\n"
    }

    # RUNS
    foreach run $runs total $totals {
        append text [run_text $run $total]
    }
    if {$parse ne ""} {
        append text [parse_section $parse]
    }
    return $text
}

proc ::isotau::costs::run_text {run totals} {
    variable kinds
    variable table_points
    set analyses [dict get $run analyses]
    set text "## [string totitle [dict get $run label]]: [dict get $run described]\n\n"

    append text "| quantity | value |\n|---|---|\n"
    append text [row commit [dict get $run described]]
    append text [row "commit date" [dict get $run commit_date]]
    append text [row "run date" [dict get $run run_date]]
    append text [row "cores (nproc)" [dict get $run cores]]
    append text [row "make jobs" [dict get $run jobs]]
    append text [row "wall time of make" [format "%.0f s" [dict get $run wall]]]
    append text [row "ngspice runs" [dict get $totals all runs]]
    append text [row transients [dict get $totals all transients]]
    foreach {scope words} {all "all analyses" base "without metastability"} {
        append text [row "core-seconds, $words" [format %.1f [dict get $totals $scope seconds]]]
        append text [row "core-minutes, $words" [format %.2f [dict get $totals $scope minutes]]]
    }
    append text \n

    append text "| analysis | kind | ngspice runs | transients | core-seconds |\n|---|---|---|---|---|\n"
    dict for {analysis data} $analyses {
        append text [row $analysis [dict get $data kind] [dict get $data runs] \
            [dict get $data transients] [format %.1f [dict get $data seconds]]]
    }
    foreach kind $kinds {
        set data [dict get $totals kinds $kind]
        if {[dict get $data analyses] > 0} {
            append text [row "all $kind" $kind [dict get $data runs] [dict get $data transients] \
                [format %.1f [dict get $data seconds]]]
        }
    }
    append text [row "all analyses" "" [dict get $totals all runs] [dict get $totals all transients] \
        [format %.1f [dict get $totals all seconds]]]
    append text [row "all but metastability" "" [dict get $totals base runs] \
        [dict get $totals base transients] [format %.1f [dict get $totals base seconds]]]
    append text \n

    # CONSTRAINT POINTS
    set constraint [dict get $totals constraint]
    append text "| constraint table | transients | a point (/ $table_points) | point_transients mean | point_transients largest |\n"
    append text "|---|---|---|---|---|\n"
    dict for {analysis data} $analyses {
        if {[dict get $data kind] ne "constraint"} {
            continue
        }
        set points [dict get $data points]
        if {[llength $points] > 0} {
            set mean [format %.2f [expr {[tcl::mathop::+ {*}$points] / double([llength $points])}]]
            set most [largest $points]
        } else {
            set mean "not written"
            set most "not written"
        }
        append text [row $analysis [dict get $data transients] \
            [format %.2f [expr {[dict get $data transients] / double($table_points)}]] $mean $most]
    }
    if {[dict exists $constraint listed_mean]} {
        set mean [format %.2f [dict get $constraint listed_mean]]
        set most [dict get $constraint listed_largest]
    } else {
        set mean "not written"
        set most "not written"
    }
    append text [row "all constraint tables" [dict get $constraint transients] \
        [format %.2f [dict get $constraint per_point]] $mean $most]
    append text \n
    set listed [llength [dict get $constraint listed]]
    append text "A point is one entry of a $table_points-point constraint table. The point_transients\
        columns come from the result.tcl of each table and cover $listed of [dict get $constraint tables]\
        tables; a table whose result.tcl gives its total alone says not written.\n\n"
    return $text
}

proc ::isotau::costs::row {args} {
    return "| [join $args { | }] |\n"
}

proc ::isotau::costs::met_word {met} {
    expr {$met ? "met" : "missed"}
}

proc ::isotau::costs::number {value} {
    if {$value == round($value)} {
        return [format %.0f $value]
    }
    return $value
}

proc ::isotau::costs::ratio {before after} {
    if {$before == 0} {
        return "none (before is 0)"
    }
    format %.2f [expr {double($after) / $before}]
}

# LIBERTY PARSE
# Our reader and OpenSTA's read_liberty on the same file, each read in a
# process of its own and the two readers in turn. The reading process times
# the read alone and prints one line: reader, cells read, wall milliseconds
# and CPU ticks (user and system, from /proc/self/stat).
proc ::isotau::costs::parse_script {reader file} {
    variable folder
    switch -- $reader {
        isotau {
            set setup "[list lappend auto_path $folder]\n[list package require isotau::liberty]"
            set read {set library [lindex [isotau::liberty::parse $path] 0]}
            set count {llength [isotau::liberty::groups $library cell]}
        }
        opensta {
            set setup ""
            set read {read_liberty $path}
            set count {llength [get_lib_cells */*]}
        }
        default {
            error "no Liberty reader '$reader'"
        }
    }
    string map [list @SETUP@ $setup @PATH@ [list $file] @READ@ $read @COUNT@ $count @READER@ $reader] {@SETUP@
proc ticks {} {
    set channel [open /proc/self/stat r]
    set text [read $channel]
    close $channel
    set fields [string range $text [string last ")" $text]+2 end]
    expr {[lindex $fields 11] + [lindex $fields 12]}
}
set path @PATH@
set cpu [ticks]
set start [clock milliseconds]
@READ@
set wall [expr {[clock milliseconds] - $start}]
set cpu [expr {[ticks] - $cpu}]
puts "parse @READER@ [@COUNT@] $wall $cpu"
}
}

# The lookup is not cached, so a PATH changed since the last call counts.
proc ::isotau::costs::tool {name} {
    unset -nocomplain ::auto_execs($name)
    set program [auto_execok $name]
    if {$program eq ""} {
        error "$name not found on PATH, so the Liberty parse has no figure for it"
    }
    return [lindex $program 0]
}

proc ::isotau::costs::parse_once {reader command file ticks work} {
    set script [file join $work parse_$reader.tcl]
    set channel [open $script w]
    puts -nonewline $channel [parse_script $reader $file]
    close $channel
    if {[catch {exec {*}$command $script 2>@1} output]} {
        error "$reader failed to read $file: [string trim $output]"
    }
    set lines [regexp -all -inline -line "^parse $reader .*\$" $output]
    if {[llength $lines] != 1} {
        error "$reader printed [llength $lines] parse lines for $file, not 1: [string trim $output]"
    }
    set line [lindex $lines 0]
    if {![regexp "^parse $reader (\[0-9\]+) (\[0-9\]+) (\[0-9\]+)\$" $line -> cells wall cpu]} {
        error "$reader parse line '$line' does not parse"
    }
    dict create cells $cells wall [expr {$wall / 1000.0}] cpu [expr {double($cpu) / $ticks}]
}

proc ::isotau::costs::load_average {} {
    set channel [open /proc/loadavg r]
    set text [read $channel]
    close $channel
    set load [lrange $text 0 2]
    foreach value $load {
        if {![string is double -strict $value]} {
            error "/proc/loadavg '[string trim $text]' does not parse"
        }
    }
    return $load
}


# FILE is read REPEATS times by each reader. WORK is a folder for the reading
# scripts. Both readers must find the same number of cells, and more than none.
proc ::isotau::costs::parse_bench {file work {repeats ""}} {
    variable parse_repeats
    if {$repeats eq ""} {
        set repeats $parse_repeats
    }
    if {![string is integer -strict $repeats] || $repeats < 1} {
        error "'$repeats' reads of each reader is not a count"
    }
    set sta [tool sta]
    if {![file isfile $file] || ![file readable $file]} {
        error "Liberty file $file is missing or unreadable"
    }
    set ticks [exec getconf CLK_TCK]
    if {![string is integer -strict $ticks] || $ticks < 1} {
        error "getconf CLK_TCK gave '$ticks'"
    }
    file mkdir $work
    set commands [dict create isotau [list [info nameofexecutable]] \
        opensta [list $sta -no_init -no_splash -exit]]

    set load_before [load_average]
    set readers {}
    for {set round 0} {$round < $repeats} {incr round} {
        dict for {reader command} $commands {
            set read [parse_once $reader $command $file $ticks $work]
            foreach key {cells wall cpu} {
                set values {}
                if {[dict exists $readers $reader $key]} {
                    set values [dict get $readers $reader $key]
                }
                lappend values [dict get $read $key]
                dict set readers $reader $key $values
            }
        }
    }
    set load_after [load_average]

    set counts [lsort -unique [concat {*}[lmap {reader read} $readers {dict get $read cells}]]]
    if {[llength $counts] != 1} {
        error "the readers found different numbers of cells in $file ([join $counts {, }])"
    }
    if {$counts == 0} {
        error "no cell was read from $file"
    }
    dict create file $file bytes [file size $file] cells $counts repeats $repeats readers $readers \
        load_before $load_before load_after $load_after \
        sta_version [string trim [exec $sta -version]] tcl_version [info patchlevel]
}

proc ::isotau::costs::parse_ratio {figure key} {
    set ours [::isotau::report::median [dict get $figure readers isotau $key]]
    set theirs [::isotau::report::median [dict get $figure readers opensta $key]]
    if {$theirs == 0} {
        return "none (OpenSTA 0 s)"
    }
    format %.2f [expr {$ours / $theirs}]
}

# One line for the bench's output
proc ::isotau::costs::parse_line {figure} {
    set words {}
    foreach reader {isotau opensta} name {isotau OpenSTA} {
        lappend words [format "%s %.2f CPU-s, %.2f s wall" $name \
            [::isotau::report::median [dict get $figure readers $reader cpu]] [::isotau::report::median [dict get $figure readers $reader wall]]]
    }
    format "Liberty parse of %s (%d cells, medians of %d): %s; isotau / OpenSTA %s in CPU time" \
        [file tail [dict get $figure file]] [dict get $figure cells] [dict get $figure repeats] \
        [join $words "; "] [parse_ratio $figure cpu]
}

# FIGURE is parse_bench's dictionary with described, run_date, cores and
# command added.
proc ::isotau::costs::parse_section {figure} {
    variable parse_heading
    foreach key {described run_date cores command} {
        if {![dict exists $figure $key]} {
            error "Liberty parse figure has no $key"
        }
    }
    set repeats [dict get $figure repeats]
    set text "$parse_heading\n\n"
    append text "We read [dict get $figure file] ([dict get $figure bytes] bytes,\
        [dict get $figure cells] cells) with our reader, isotau::liberty::parse of lib/liberty.tcl\
        in tclsh [dict get $figure tcl_version], and with read_liberty of OpenSTA\
        [dict get $figure sta_version]. Each read runs in a process of its own, $repeats times for\
        each reader and the readers in turn, and is timed inside that process around the read alone.\
        CPU seconds are the user and system time of the process from /proc/self/stat, and wall seconds\
        come from clock milliseconds. Our reader stops at a tree of statements, while OpenSTA also\
        builds its library. The table gives medians.\n\n"
    append text "| reader | cells | CPU seconds | wall seconds | CPU seconds of each read |\n|---|---|---|---|---|\n"
    foreach reader {isotau opensta} name {"isotau::liberty::parse" "OpenSTA read_liberty"} {
        set read [dict get $figure readers $reader]
        append text [row $name [dict get $figure cells] [format %.2f [::isotau::report::median [dict get $read cpu]]] \
            [format %.2f [::isotau::report::median [dict get $read wall]]] \
            [join [lmap value [dict get $read cpu] {format %.2f $value}] ", "]]
    }
    append text [row "isotau / OpenSTA" "" [parse_ratio $figure cpu] [parse_ratio $figure wall] ""]
    append text \n
    append text "| quantity | value |\n|---|---|\n"
    append text [row "ran on" [dict get $figure described]]
    append text [row command [dict get $figure command]]
    append text [row "run date" [dict get $figure run_date]]
    append text [row "cores (nproc)" [dict get $figure cores]]
    append text [row "load average before (1, 5, 15 min)" [join [dict get $figure load_before] ", "]]
    append text [row "load average after (1, 5, 15 min)" [join [dict get $figure load_after] ", "]]
    append text \n
    return $text
}

# TEXT with its Liberty parse section, up to the next heading of the same
# level, replaced by SECTION, or SECTION added at the end.
proc ::isotau::costs::replace_section {text section} {
    variable parse_heading
    set lines [split $text \n]
    set start [lsearch -exact $lines $parse_heading]
    if {$start < 0} {
        if {$text ne "" && [string range $text end-1 end] ne "\n\n"} {
            append text [expr {[string index $text end] eq "\n" ? "\n" : "\n\n"}]
        }
        return $text$section
    }
    set end [llength $lines]
    for {set index [expr {$start + 1}]} {$index < [llength $lines]} {incr index} {
        if {[string match "## *" [lindex $lines $index]]} {
            set end $index
            break
        }
    }
    set before [join [lrange $lines 0 $start-1] \n]
    if {$start > 0} {
        append before \n
    }
    set after [join [lrange $lines $end end] \n]
    return $before$section$after
}

# WRAPPER
# An ngspice script for the front of PATH. It runs REAL with the same
# arguments, streams and folder, then appends one line to LOG.
proc ::isotau::costs::wrapper {real log} {
    string map [list @REAL@ [quote $real] @LOG@ [quote $log]] {#!/usr/bin/env bash
real=@REAL@
log=@LOG@

# VERSION
# isotau asks for the version to key its cache; no line is logged.
if [[ $# -eq 1 && $1 == -v ]]; then
    exec "$real" -v
fi

# RUN
# Nothing else is started before ngspice ends, so the children's times below
# are those of ngspice alone.
"$real" "$@"
status=$?

# CPU TIME
# times gives the shell's own times on its first line and its children's on
# the second, as 1m2.345s. It must run in this shell, not in a command
# substitution, whose children have no times.
times > "$log.$$"
{ read -r _; read -r user system; } < "$log.$$"
rm -f -- "$log.$$"
to_seconds() {
    if [[ $1 =~ ^([0-9]+)m([0-9]+)\.([0-9]+)s$ ]]; then
        printf '%d.%s' $((10#${BASH_REMATCH[1]} * 60 + 10#${BASH_REMATCH[2]})) "${BASH_REMATCH[3]}"
    else
        printf '%s' "$1"
    fi
}
printf '%s\t%s\t%s\t%s\n' "$(pwd -P)" "$status" "$(to_seconds "$user")" "$(to_seconds "$system")" >> "$log"

# A signal that ended ngspice ends the wrapper too, so the caller sees the same.
if (( status > 128 && status < 160 )); then
    trap - "$((status - 128))"
    kill -n "$((status - 128))" $$
fi
exit "$status"
}
}

proc ::isotau::costs::quote {word} {
    return '[string map {' '\\''} $word]'
}
