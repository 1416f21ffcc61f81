package require Tcl 8.6
package require isotau::liberty
package require isotau::deck
package provide isotau::corner 1.0

namespace eval ::isotau::corner {
    namespace export load liberty_path header grid
    variable folder [file join [file dirname [file dirname [file normalize [info script]]]] corners]
    variable required {name section vdd temp liberty unlike_kit}
    variable optional {header_from}
    variable headers {}
}

# READING CORNER FILES

proc ::isotau::corner::load {name {from ""}} {
    variable folder
    variable required
    variable optional
    if {$from eq ""} {
        set from $folder
    }
    set file [file join $from $name.tcl]
    if {![file readable $file]} {
        error "corner: no corner $name ($file is missing)"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel

    if {[catch {llength $text} count] || $count % 2 != 0} {
        error "corner: $file is not a dict of keys and values"
    }
    set corner [dict create {*}$text]
    if {[dict size $corner] * 2 != $count} {
        error "corner: $file repeats a key"
    }
    foreach key $required {
        if {![dict exists $corner $key]} {
            error "corner: $file has no $key"
        }
    }
    dict for {key value} $corner {
        if {$key ni $required && $key ni $optional} {
            error "corner: $file has unknown key $key"
        }
    }

    # VALUES
    if {[dict get $corner name] ne $name} {
        error "corner: $file names corner [dict get $corner name], not $name"
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} {
            error "corner: $file $key '[dict get $corner $key]' is not a number"
        }
    }
    if {![regexp {^\w+$} [dict get $corner section]]} {
        error "corner: $file section '[dict get $corner section]' is not a model section name"
    }
    if {[dict get $corner unlike_kit] eq ""} {
        if {[dict get $corner liberty] eq ""} {
            error "corner: $file names no shipped liberty and gives no unlike_kit reason"
        }
        if {[dict exists $corner header_from]} {
            error "corner: $file has header_from but no unlike_kit reason"
        }
    } else {
        if {![dict exists $corner header_from] || [dict get $corner header_from] eq ""} {
            error "corner: $file sets unlike_kit but names no header_from corner"
        }
        if {[dict get $corner header_from] eq $name} {
            error "corner: $file takes its header from itself"
        }
    }
    return $corner
}

# Corner dict, or a corner name to be loaded
proc ::isotau::corner::Resolve {corner} {
    if {[llength $corner] == 1} {
        return [load $corner]
    }
    return $corner
}

proc ::isotau::corner::liberty_path {corner} {
    set corner [Resolve $corner]
    set name [dict get $corner name]
    if {[dict get $corner unlike_kit] ne ""} {
        error "corner: $name has no shipped liberty ([dict get $corner unlike_kit])"
    }
    set path [::isotau::deck::kit libs.ref sky130_fd_sc_hd lib [dict get $corner liberty].lib]
    if {![file readable $path]} {
        error "corner: liberty of $name is missing ($path)"
    }
    return $path
}

# Corner whose shipped liberty gives the header and grids
proc ::isotau::corner::Source {corner} {
    if {[dict get $corner unlike_kit] eq ""} {
        return $corner
    }
    set neighbour [load [dict get $corner header_from]]
    if {[dict get $neighbour unlike_kit] ne ""} {
        error "corner: [dict get $corner name] takes its header from [dict get $neighbour name],\
            which has no shipped liberty either"
    }
    return $neighbour
}

# HEADER

proc ::isotau::corner::LibraryHeader {path} {
    variable headers
    if {![dict exists $headers $path]} {
        dict set headers $path [::isotau::liberty::header $path]
    }
    return [dict get $headers $path]
}

proc ::isotau::corner::Numeric {library name path} {
    set value [::isotau::liberty::attribute $library $name]
    if {![string is double -strict $value]} {
        error "corner: $path $name '$value' is not a number"
    }
    return [::isotau::liberty::Number $value]
}

proc ::isotau::corner::header {corner} {
    set corner [Resolve $corner]
    set source [Source $corner]
    set path [liberty_path $source]
    set library [LibraryHeader $path]

    if {[::isotau::liberty::attribute $library delay_model] ne "table_lookup"} {
        error "corner: $path is not a table_lookup library"
    }
    set result [dict create corner [dict get $corner name] source $path \
        library [::isotau::liberty::unquote [lindex [dict get $library args] 0]] \
        unlike_kit [dict get $corner unlike_kit]]
    if {[dict get $corner unlike_kit] ne ""} {
        dict set result header_from [dict get $source name]
    }

    # UNITS
    set units {}
    foreach unit {time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit} {
        dict set units $unit [::isotau::liberty::attribute $library $unit]
    }
    set load [::isotau::liberty::complex_values $library capacitive_load_unit]
    if {[llength $load] != 1 || [llength [lindex $load 0]] != 2} {
        error "corner: $path has no single capacitive_load_unit of a scale and a unit"
    }
    lassign [lindex $load 0] scale unit
    if {![string is double -strict $scale]} {
        error "corner: $path capacitive_load_unit scale '$scale' is not a number"
    }
    dict set units capacitive_load_unit [list [::isotau::liberty::Number $scale] $unit]
    dict set result units $units

    # THRESHOLDS
    set thresholds {}
    foreach kind {input_threshold_pct output_threshold_pct slew_lower_threshold_pct slew_upper_threshold_pct} {
        foreach edge {rise fall} {
            dict set thresholds ${kind}_$edge [Numeric $library ${kind}_$edge $path]
        }
    }
    dict set result thresholds $thresholds
    foreach name {slew_derate_from_library nom_process nom_temperature nom_voltage} {
        dict set result $name [Numeric $library $name $path]
    }

    # OPERATING CONDITIONS
    set default [::isotau::liberty::attribute $library default_operating_conditions]
    set groups [::isotau::liberty::groups $library operating_conditions $default]
    if {[llength $groups] != 1} {
        error "corner: $path has [llength $groups] operating_conditions groups named $default"
    }
    set group [lindex $groups 0]
    set conditions [dict create name $default]
    foreach name {process temperature voltage} {
        dict set conditions $name [Numeric $group $name $path]
    }
    if {[::isotau::liberty::has_attribute $group tree_type]} {
        dict set conditions tree_type [::isotau::liberty::attribute $group tree_type]
    }
    dict set result operating_conditions $conditions

    # VOLTAGE MAP
    set map {}
    foreach entry [::isotau::liberty::complex_values $library voltage_map] {
        if {[llength $entry] != 2 || ![string is double -strict [lindex $entry 1]]} {
            error "corner: $path voltage_map entry '$entry' is not a name and a voltage"
        }
        dict set map [lindex $entry 0] [::isotau::liberty::Number [lindex $entry 1]]
    }
    if {[dict size $map] == 0} {
        error "corner: $path has no voltage_map"
    }
    dict set result voltage_map $map

    # AGREEMENT WITH THE CORNER FILE
    if {[dict get $corner unlike_kit] eq ""} {
        set name [dict get $corner name]
        foreach {key attribute} {vdd nom_voltage temp nom_temperature} {
            if {[dict get $corner $key] != [dict get $result $attribute]} {
                error "corner: $name has $key [dict get $corner $key] but $path has $attribute [dict get $result $attribute]"
            }
        }
        if {[dict get $corner vdd] != [dict get $conditions voltage]} {
            error "corner: $name has vdd [dict get $corner vdd] but $path operating conditions have [dict get $conditions voltage]"
        }
        return $result
    }

    # OWN SUPPLY AND TEMPERATURE
    # A rail at the neighbour's supply moves to ours; ground stays at 0. Any other level has no
    # rule here, so it stops the header.
    set vdd [::isotau::liberty::Number [dict get $corner vdd]]
    set temp [::isotau::liberty::Number [dict get $corner temp]]
    set neighbour_vdd [dict get $result nom_voltage]
    dict for {rail voltage} $map {
        if {$voltage == $neighbour_vdd} {
            dict set map $rail $vdd
        } elseif {$voltage != 0} {
            error "corner: rail $rail of $path is at $voltage V, neither 0 nor the supply, so it cannot move to $vdd V"
        }
    }
    dict set result voltage_map $map
    dict set result nom_voltage $vdd
    dict set result nom_temperature $temp
    dict set conditions name [dict get $corner name]
    dict set conditions voltage $vdd
    dict set conditions temperature $temp
    dict set result operating_conditions $conditions
    return $result
}

# GRID

proc ::isotau::corner::Expected {table} {
    switch -- $table {
        cell_rise - cell_fall - rise_transition - fall_transition {
            return {input_net_transition total_output_net_capacitance}
        }
        rise_constraint - fall_constraint {
            return {related_pin_transition constrained_pin_transition}
        }
    }
    return {}
}

proc ::isotau::corner::grid {corner cell} {
    set corner [Resolve $corner]
    set path [liberty_path [Source $corner]]
    set library [LibraryHeader $path]
    set group [::isotau::liberty::cell_group $path $cell]
    set result {}
    foreach pin [::isotau::liberty::groups $group pin] {
        set pin_name [::isotau::liberty::unquote [lindex [dict get $pin args] 0]]
        foreach timing [::isotau::liberty::groups $pin timing] {
            set where "$path line [dict get $timing line]"
            set related [::isotau::liberty::attribute $timing related_pin]
            set type [::isotau::liberty::attribute $timing timing_type]
            set extra {}
            if {[::isotau::liberty::has_attribute $timing violation_delay_degrade_pct]} {
                dict set extra violation_delay_degrade_pct \
                    [Numeric $timing violation_delay_degrade_pct $path]
            }
            foreach table [dict get $timing body] {
                if {[dict get $table kind] ne "group"} continue
                set name [dict get $table name]
                set expected [Expected $name]
                if {$expected eq ""} continue
                set entry [Table $library $table $name $expected "$path line [dict get $table line]"]
                set entry [dict merge $entry $extra]
                set key [list $pin_name $related $type $name]
                if {[dict exists $result $key] && [dict get $result $key] ne $entry} {
                    error "corner: $where: $cell has two $name tables for $key with different indexes"
                }
                dict set result $key $entry
            }
        }
    }
    if {[dict size $result] == 0} {
        error "corner: $path cell $cell has no timing tables"
    }
    return $result
}

# Index values of one table, from the table or else its template
proc ::isotau::corner::Table {library table name expected where} {
    set template [::isotau::liberty::unquote [lindex [dict get $table args] 0]]
    set templates [::isotau::liberty::groups $library lu_table_template $template]
    if {[llength $templates] != 1} {
        error "corner: $where: $name uses template '$template', found [llength $templates] times in the header"
    }
    set template_group [lindex $templates 0]
    set entry [dict create template $template]
    set variables {}
    foreach axis {1 2} {
        if {![::isotau::liberty::has_attribute $template_group variable_$axis]} break
        set variable [::isotau::liberty::attribute $template_group variable_$axis]
        if {$variable ne [lindex $expected $axis-1]} {
            error "corner: $where: template $template has variable_$axis $variable, where $name needs [lindex $expected $axis-1]"
        }
        lappend variables $variable
        set values [::isotau::liberty::complex_values $table index_$axis]
        if {[llength $values] == 0} {
            set values [::isotau::liberty::complex_values $template_group index_$axis]
        }
        if {[llength $values] != 1} {
            error "corner: $where: $name has no single index_$axis"
        }
        dict set entry index_$axis [::isotau::liberty::numbers [lindex $values 0 0] "$where index_$axis"]
    }
    if {[llength $variables] == 0} {
        error "corner: $where: template $template of $name has no variables"
    }
    dict set entry variables $variables
    return $entry
}
