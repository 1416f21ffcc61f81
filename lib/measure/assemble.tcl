# Gathers the results of every analysis of a cell and corner into the
# results dict that the Liberty writer takes.

namespace eval ::isotau::measure {}

# Cell area from the kit's LEF, in square microns.
proc ::isotau::measure::lef_area {cell} {
    set file [::isotau::deck::kit libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
    if {![file exists $file]} {
        error "no LEF $file"
    }
    set channel [open $file r]
    set inside 0
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        if {[regexp {^\s*MACRO\s+(\S+)} $line -> name]} {
            set inside [expr {$name eq $cell}]
        } elseif {$inside && [regexp {^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $line -> width height]} {
            close $channel
            return [expr {$width * $height}]
        }
    }
    close $channel
    error "$file: no SIZE for MACRO $cell"
}

proc ::isotau::measure::result_of {root corner cell analysis} {
    read_result [file join $root build runs $corner $cell $analysis result.tcl]
}

# Delay and transition tables of one edge. refine decides the grid again
# from the measured points, and the tables stored beside them must agree,
# because the metastability runs read those.
proc ::isotau::measure::edge_tables {result} {
    foreach key {shipped_1 shipped_2 points index_1 index_2 delay transition} {
        if {![dict exists $result $key]} {
            error "delay result has no $key"
        }
    }
    set points [dict get $result points]
    if {[lsort [dict keys $points]] ne {delay transition}} {
        error "delay result holds points of [lsort [dict keys $points]], not of delay and transition"
    }
    set written [written [dict get $result shipped_1] [dict get $result shipped_2] $points]
    foreach key {index_1 index_2 delay transition} {
        if {[dict get $written $key] ne [dict get $result $key]} {
            error "delay result: stored $key differs from the written grid of its points"
        }
    }
    set index_1 [dict get $written index_1]
    set index_2 [dict get $written index_2]
    list \
        [dict create index_1 $index_1 index_2 $index_2 values [dict get $written delay]] \
        [dict create index_1 $index_1 index_2 $index_2 values [dict get $written transition]]
}

proc ::isotau::measure::simulator {} {
    set version [::isotau::ngspice::version]
    if {![regexp {ngspice-\S+} $version name]} {
        error "ngspice version line '$version' names no version"
    }
    return $name
}

# The range the tables cover: the largest input slew and output load of the
# clock-to-output grid bound the pins.
proc ::isotau::measure::table_range {timing} {
    set slews {}
    set loads {}
    foreach group $timing {
        dict for {name table} [dict get $group tables] {
            if {[string match cell_* $name]} {
                lappend slews {*}[dict get $table index_1]
                lappend loads {*}[dict get $table index_2]
            }
        }
    }
    list [max_of $slews] [max_of $loads]
}

# tau and Tw of both data directions in seconds, or none when the fit of
# either direction was refused.
proc ::isotau::measure::meta_attributes {meta pin related type} {
    foreach {key value} [list pin $pin related_pin $related timing_type $type] {
        if {![dict exists $meta $key] || [dict get $meta $key] ne $value} {
            error "metastability fit is not of $related to $pin $type"
        }
    }
    if {[dict get $meta refused] ne ""} {
        return {}
    }
    set attributes {}
    foreach direction {rise fall} {
        set fit [dict get $meta directions $direction fit]
        dict set attributes metastability_tau_$direction [dict get $fit tau]
        dict set attributes metastability_window_$direction [dict get $fit Tw]
    }
    return $attributes
}

# Which side state a table was written from and how far it led, as comment
# lines for its timing group. A table whose arc has one state gives none.
# TIME is the library time unit in seconds.
proc ::isotau::measure::side_comments {table result time} {
    if {![dict exists $result sides]} {
        return {}
    }
    set report [dict get $result sides]
    foreach key {chosen leads full} {
        if {![dict exists $report $key]} {
            error "the side report of $table has no $key"
        }
    }
    set state [join [lmap {pin level} [dict get $report chosen] {string cat $pin=$level}] " "]
    set leads [lmap {side lead} [dict get $report leads] {
        format "%s by %.1f ps" [join [lmap {pin level} $side {string cat $pin=$level}] " "] [expr {$lead * $time / 1e-12}]
    }]
    set text "$table: side state $state written"
    if {[llength $leads] > 0} {
        append text ", leading [join $leads {, }] at the screened corners"
    }
    if {[llength [dict get $report full]] > 1} {
        append text "; [llength [dict get $report full]] states ran in full and the larger value is written at each point"
    }
    list $text
}

# Commit of the checkout that ran, marked when its tree has changes.
proc ::isotau::measure::commit {root} {
    if {[catch {exec git -C $root rev-parse --short HEAD 2>@1} commit]} {
        return "no git commit"
    }
    if {[catch {exec git -C $root diff --quiet HEAD -- 2>@1}]} {
        append commit " with local changes"
    }
    return "commit $commit"
}

proc ::isotau::measure::assemble {root cell corner arcs} {
    set corner_data [::isotau::corner::load $corner]
    set models "sky130A/[join $::isotau::deck::model_library /] section [dict get $corner_data section]"
    set results [dict create cell $cell area [lef_area $cell] corner $corner_data \
        run "make lib CORNER=$corner at [commit $root] on build/extracted/$cell.spice (signoff extract), models $models, [simulator]"]

    set time [::isotau::liberty::unit_scale [dict get [::isotau::corner::header $corner_data] units time_unit] time]

    # POWER PINS
    set pg {}
    dict for {pin type} [dict get $arcs rails] {
        dict set pg $pin [dict create pg_type $type]
    }
    dict set results pg_pins $pg
    dict set results group [dict get $arcs group]

    # SIGNAL PINS
    set capacitances [result_of $root $corner $cell capacitance]
    set pins {}
    dict for {pin info} [dict get $arcs pins] {
        set entry [dict create direction [dict get $info direction]]
        lassign [dict get $info pg] power ground
        dict set entry related_power_pin $power
        dict set entry related_ground_pin $ground
        if {[dict get $info direction] eq "input"} {
            dict set entry clock [expr {[dict get $info role] eq "clock" ? "true" : "false"}]
            if {![dict exists $capacitances $pin]} {
                error "capacitance result of $cell has no pin $pin"
            }
            set entry [dict merge $entry [dict get $capacitances $pin]]
        } else {
            dict set entry function [dict get $info function]
        }
        dict set pins $pin $entry
    }
    dict set results pins $pins

    # TIMING GROUPS
    set timing {}
    foreach arc [dict get $arcs arcs] {
        set pin [dict get $arc pin]
        set related [dict get $arc related_pin]
        set type [dict get $arc timing_type]
        set group [dict create pin $pin related_pin $related timing_type $type]
        set tables {}
        set comments {}
        switch -glob -- $type {
            rising_edge - falling_edge - combinational - clear - preset {
                dict set group timing_sense [dict get $arc timing_sense]
                foreach edge [dict keys [dict get $arc edges]] {
                    set result [result_of $root $corner $cell delay_${related}_${pin}_$edge]
                    lassign [edge_tables $result] delay transition
                    dict set tables cell_$edge $delay
                    dict set tables ${edge}_transition $transition
                    lappend comments {*}[side_comments cell_$edge $result $time]
                }
            }
            setup_* - hold_* - recovery_* - removal_* {
                set kind [lindex [split $type _] 0]
                foreach direction [constraint_directions $arcs $arc] {
                    set result [result_of $root $corner $cell ${kind}_${related}_${pin}_$direction]
                    dict set tables ${direction}_constraint [dict create index_1 [dict get $result index_1] \
                        index_2 [dict get $result index_2] values [dict get $result values]]
                    lappend comments {*}[side_comments ${direction}_constraint $result $time]
                }
                if {$kind eq "setup" && $pin eq [meta_pin $arcs]} {
                    set attributes [meta_attributes [read_result [file join $root build meta $corner $cell.meta]] $pin $related $type]
                    if {[dict size $attributes] > 0} {
                        dict set group attributes $attributes
                    }
                }
            }
            min_pulse_width {
                foreach edge [dict keys [dict get $arc edges]] {
                    set level [dict get {rise high fall low} $edge]
                    set table ${edge}_constraint
                    set result [result_of $root $corner $cell pulse_${pin}_$level]
                    dict set tables $table [dict create index_1 [dict get $result index_1] \
                        values [dict get $result values]]
                    lappend comments {*}[side_comments $table $result $time]
                }
            }
            default {
                error "$cell: arc type $type is not built yet"
            }
        }
        dict set group tables $tables
        if {[llength $comments] > 0} {
            dict set group comments $comments
        }
        lappend timing $group
    }
    dict set results timing $timing
    lassign [table_range $timing] slew_max load_max
    dict for {pin entry} $pins {
        if {[dict get $entry direction] eq "input"} {
            dict set pins $pin max_transition $slew_max
        } else {
            dict set pins $pin max_capacitance $load_max
        }
    }
    dict set results pins $pins

    # LEAKAGE
    set leakage [result_of $root $corner $cell leakage]
    set total 0.0
    foreach state $leakage {
        set total [expr {$total + [dict get $state value]}]
    }
    dict set results leakage $leakage
    dict set results cell_leakage_power [expr {$total / [llength $leakage]}]
    return $results
}
