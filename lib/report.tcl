package require Tcl 8.6
package require csv
package provide isotau::report 1.0

namespace eval ::isotau::report {
    namespace export median clock_to_q gate
    variable columns {cell arc timing_type table index own_ps kit_ps}
}

proc ::isotau::report::median {values} {
    set count [llength $values]
    if {$count == 0} {
        error "report: median of no values"
    }
    set sorted [lsort -real $values]
    set middle [expr {$count / 2}]
    if {$count % 2 == 1} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# CLOCK TO Q

# Per cell and edge: median of |own - kit| / kit in percent over the delay entries of
# rising_edge and falling_edge arcs, from signoff's models/reference.CORNER.csv
proc ::isotau::report::clock_to_q {file} {
    variable columns
    if {![file readable $file]} {
        error "report: cannot read $file"
    }
    set channel [open $file r]
    set lines [split [string trimright [read $channel] "\n"] "\n"]
    close $channel
    if {[llength $lines] == 0 || [string trim [lindex $lines 0]] eq ""} {
        error "report: $file is empty"
    }

    # COLUMNS
    set names [lmap name [::csv::split [string trimright [lindex $lines 0] "\r"]] {string trim $name}]
    set position {}
    foreach column $columns {
        set found [lsearch -exact -all $names $column]
        if {[llength $found] != 1} {
            error "report: $file line 1 has column $column [llength $found] times, not once"
        }
        dict set position $column [lindex $found 0]
    }

    # ROWS
    set cells {}
    set errors {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line "\r"]
        if {[string trim $line] eq ""} {
            error "report: $file line $number is empty"
        }
        if {[catch {::csv::split $line} fields] || [llength $fields] != [llength $names]} {
            error "report: $file line $number does not have the [llength $names] columns of the header"
        }
        set row {}
        foreach column $columns {
            dict set row $column [string trim [lindex $fields [dict get $position $column]]]
        }
        set cell [dict get $row cell]
        if {$cell eq ""} {
            error "report: $file line $number has no cell"
        }
        foreach column {own_ps kit_ps} {
            set value [dict get $row $column]
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "report: $file line $number $column '$value' is not a number"
            }
        }
        dict set cells $cell 1
        if {[dict get $row timing_type] ni {rising_edge falling_edge}} continue
        switch -- [dict get $row table] {
            cell_rise { set edge rise }
            cell_fall { set edge fall }
            default { continue }
        }
        set kit [dict get $row kit_ps]
        if {$kit <= 0} {
            error "report: $file line $number kit delay $kit ps is not positive"
        }
        dict lappend errors [list $cell $edge] [expr {100.0 * abs([dict get $row own_ps] - $kit) / $kit}]
    }
    if {[dict size $cells] == 0} {
        error "report: $file has no rows"
    }

    # MEDIANS
    set result {}
    foreach cell [lsort [dict keys $cells]] {
        foreach edge {rise fall} {
            if {![dict exists $errors [list $cell $edge]]} {
                error "report: $file has no clock to output $edge delay entries for $cell"
            }
            set values [dict get $errors [list $cell $edge]]
            dict set result $cell $edge [dict create median [median $values] count [llength $values]]
        }
    }
    return $result
}

# Print one line per cell and edge; error when any median is above LIMIT percent,
# or when a cell of CELLS has no entries in the file
proc ::isotau::report::gate {file limit {cells {}}} {
    if {![string is double -strict $limit] || $limit < 0} {
        error "report: limit '$limit' is not a percentage"
    }
    set medians [clock_to_q $file]
    foreach cell $cells {
        if {![dict exists $medians $cell]} {
            error "report: $file has no clock to output delay entries for $cell"
        }
    }
    set failed {}
    dict for {cell edges} $medians {
        dict for {edge figures} $edges {
            set median [dict get $figures median]
            set verdict pass
            if {$median > $limit} {
                set verdict FAIL
                lappend failed [list $cell $edge $median]
            }
            puts [format "%-4s %s %s clock to output median %.2f%% of %d entries (limit %s%%)" \
                $verdict $cell $edge $median [dict get $figures count] $limit]
        }
    }
    if {[llength $failed] > 0} {
        set failed [lsort -real -decreasing -index 2 $failed]
        set words [lmap entry $failed {format "%s %s %.2f%%" {*}$entry}]
        error "report: clock to output median above $limit% in $file: [join $words {, }]"
    }
    return $medians
}

# SIGNOFF SUMMARY

# A short Markdown summary of signoff's report.json: the verdict, the kit
# median figures, each check's status and the arcs items by status, and the
# clock-to-Q medians of the gate.
proc ::isotau::report::summary {json reference run} {
    package require json
    if {![file readable $json]} {
        error "report: cannot read $json"
    }
    set channel [open $json r]
    set text [read $channel]
    close $channel
    if {[catch {::json::json2dict $text} report]} {
        error "report: $json is not JSON: $report"
    }
    foreach key {verdict figures checks} {
        if {![dict exists $report $key]} {
            error "report: $json has no $key"
        }
    }
    if {![dict exists $report checks arcs items]} {
        error "report: $json has no arcs check"
    }

    set lines [list "# Sign-off summary" "" \
        "Generated by \`isotau summary\` from build/signoff/hd/report.json of $run." "" \
        "Verdict: SIGNOFF [dict get $report verdict]" "" \
        "| figure | value |" "|---|---|"]
    dict for {name value} [dict get $report figures] {
        lappend lines "| $name | $value |"
    }

    lappend lines "" "| check | status | items passed | items failed |" "|---|---|---|---|"
    dict for {name check} [dict get $report checks] {
        set passed 0
        set failed 0
        foreach item [dict get $check items] {
            if {[dict get $item status] eq "pass"} {
                incr passed
            } else {
                incr failed
            }
        }
        lappend lines "| $name | [dict get $check status] | $passed | $failed |"
    }

    lappend lines "" "Arcs items:" "" "| item | status | text |" "|---|---|---|"
    foreach item [dict get $report checks arcs items] {
        set text [string map {| /} [dict get $item text]]
        lappend lines "| [dict get $item name] | [dict get $item status] | $text |"
    }

    lappend lines "" "Clock-to-Q medians against the kit (gate 10%):" "" \
        "| cell | edge | median (%) | entries |" "|---|---|---|---|"
    dict for {cell edges} [clock_to_q $reference] {
        dict for {edge figures} $edges {
            lappend lines [format "| %s | %s | %.2f | %d |" $cell $edge \
                [dict get $figures median] [dict get $figures count]]
        }
    }
    return "[join $lines \n]\n"
}
