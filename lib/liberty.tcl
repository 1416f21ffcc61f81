package require Tcl 8.6
package provide isotau::liberty 1.0

namespace eval ::isotau::liberty {
    namespace export parse parse_text header cell_group groups attribute has_attribute complex_values \
        unquote numbers write_cell merge tables interpolate unit_scale

    # One token: comment, quoted string, newline, punctuation, bare word, or a stray quote.
    # Every alternative is greedy so that leftmost-longest matching picks the comment over a word.
    variable token_pattern {/\*(?:[^*]|\*+[^*/])*\*+/|"(?:[^"\\]|\\.)*"|\n|[{}();:,\\]|[^\s{}();:,"\\]+|["]}

    # Defined attributes that the writer may emit: their define() arguments and
    # the quantity that the results give in SI units (time: seconds, written
    # in the library's time unit)
    variable defined {
        metastability_tau_rise {timing float time}
        metastability_tau_fall {timing float time}
        metastability_window_rise {timing float time}
        metastability_window_fall {timing float time}
    }

    variable pin_numbers {capacitance rise_capacitance fall_capacitance max_transition min_transition
        max_capacitance min_capacitance fanout_load max_fanout}
    variable pin_strings {direction function clock three_state state_function internal_node
        related_power_pin related_ground_pin power_down_function clock_gate_clock_pin
        clock_gate_enable_pin clock_gate_out_pin clock_gate_test_pin clock_gate_obs_pin}
    variable cell_strings {cell_footprint clock_gating_integrated_cell dont_touch dont_use}
    variable group_strings {clocked_on clocked_on_also next_state data_in enable clear preset
        clear_preset_var1 clear_preset_var2}
    variable table_order {cell_rise rise_transition cell_fall fall_transition rise_constraint fall_constraint}
    variable timing_keys {pin related_pin timing_type timing_sense when sdf_cond related_output_pin tables attributes comments}
}

# READING

proc ::isotau::liberty::Slurp {file} {
    if {![file readable $file]} {
        error "liberty: cannot read $file"
    }
    set channel [open $file r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

proc ::isotau::liberty::parse {file} {
    return [Parse [Slurp $file] $file 1 closed]
}

proc ::isotau::liberty::parse_text {text {source text}} {
    return [Parse $text $source 1 closed]
}

# Statements are dicts of kind (group, simple or complex), name, args or value, line, and for a
# group its body and file. Values keep their quotes until unquote. Mode open accepts one group
# left open at the end (a header cut before its first cell); mode tail accepts one extra closing
# brace at the end (the last cell cut from its library).
proc ::isotau::liberty::Parse {text source line mode} {
    set tokens [Tokens $text $source $line]
    set count [llength $tokens]
    set stack {}
    set body {}
    set index 0

    while {$index < $count} {
        set token [lindex $tokens $index]
        incr index

        # SEPARATORS
        switch -- $token {
            "\n" { incr line; continue }
            "\\" - ";" { continue }
            "\}" {
                if {[llength $stack] == 0} {
                    if {$mode eq "tail" && [OnlyBlank $tokens $index]} {
                        set index $count
                        continue
                    }
                    error "liberty: $source line $line: unbalanced '\}'"
                }
                set frame [lindex $stack end]
                set stack [lrange $stack 0 end-1]
                dict set frame body $body
                set body [dict get $frame parent]
                dict unset frame parent
                lappend body $frame
                continue
            }
            "\{" - "(" - ")" - ":" - "," - "\"" {
                error "liberty: $source line $line: expected a name, found '$token'"
            }
        }
        if {[string index $token 0] eq "\""} {
            error "liberty: $source line $line: expected a name, found $token"
        }
        set name $token
        set start $line

        # NEXT SIGNIFICANT TOKEN
        set next ""
        while {$index < $count} {
            set next [lindex $tokens $index]
            incr index
            if {$next eq "\n"} { incr line; continue }
            if {$next ne "\\"} break
        }

        if {$next eq ":"} {
            # SIMPLE ATTRIBUTE
            set words {}
            while {$index < $count} {
                set word [lindex $tokens $index]
                incr index
                switch -- $word {
                    ";" break
                    "\n" {
                        incr line
                        if {[llength $words] > 0} break
                        continue
                    }
                    "\\" {
                        if {[lindex $tokens $index] eq "\n"} { incr index; incr line }
                        continue
                    }
                    "\{" - "\}" - "(" - ")" - ":" - "\"" {
                        error "liberty: $source line $line: attribute $name has '$word' in its value"
                    }
                }
                lappend words $word
            }
            if {[llength $words] == 0} {
                error "liberty: $source line $start: attribute $name has no value"
            }
            lappend body [dict create kind simple name $name value [join $words " "] line $start]
            continue
        }

        if {$next ne "("} {
            if {$index >= $count && $next in {"" "\n" "\\"}} {
                error "liberty: $source line $line: file ends after '$name'"
            }
            error "liberty: $source line $line: expected ':' or '(' after '$name', found '$next'"
        }

        # ARGUMENTS
        set arguments {}
        set words {}
        set closed 0
        while {$index < $count} {
            set word [lindex $tokens $index]
            incr index
            switch -- $word {
                ")" { set closed 1; break }
                "," { lappend arguments [join $words " "]; set words {}; continue }
                "\n" { incr line; continue }
                "\\" { continue }
                "\{" - "\}" - "(" - ";" - ":" - "\"" {
                    error "liberty: $source line $line: '$word' inside the arguments of $name"
                }
            }
            lappend words $word
        }
        if {!$closed} {
            error "liberty: $source line $start: file ends inside the arguments of $name"
        }
        if {[llength $words] > 0 || [llength $arguments] > 0} {
            lappend arguments [join $words " "]
        }

        # GROUP OR COMPLEX ATTRIBUTE
        set opens 0
        while {$index < $count} {
            set word [lindex $tokens $index]
            if {$word eq "\n"} { incr line; incr index; continue }
            if {$word eq "\\"} { incr index; continue }
            if {$word eq "\{"} { set opens 1; incr index }
            if {$word eq ";"} { incr index }
            break
        }
        if {$opens} {
            lappend stack [dict create kind group name $name args $arguments body {} line $start \
                file $source parent $body]
            set body {}
        } else {
            lappend body [dict create kind complex name $name args $arguments line $start]
        }
    }

    # END OF TEXT
    if {[llength $stack] > 0} {
        if {$mode eq "open" && [llength $stack] == 1} {
            set frame [lindex $stack 0]
            dict set frame body $body
            set body [dict get $frame parent]
            dict unset frame parent
            lappend body $frame
            return $body
        }
        set frame [lindex $stack end]
        error "liberty: $source line $line: file ends inside [dict get $frame name]\
            ([join [dict get $frame args] ,]) opened at line [dict get $frame line]"
    }
    return $body
}

# Token list of TEXT. The quick path splits on quotes and spaces, which is far faster in Tcl than
# regexp -all; it needs a text without escaped quotes or \x01, which the slow path handles.
proc ::isotau::liberty::Tokens {text source line} {
    variable token_pattern
    if {[string first "\\\"" $text] >= 0 || [string first "\x01" $text] >= 0} {
        set tokens [regexp -all -inline -- $token_pattern $text]
        foreach position [lreverse [lsearch -all -glob $tokens "/\\**"]] {
            set newlines [lrepeat [regexp -all "\n" [lindex $tokens $position]] "\n"]
            set tokens [lreplace $tokens $position $position {*}$newlines]
        }
        return [Lines $tokens]
    }
    set text [StripComments $text $source $line]
    set parts [split $text "\""]
    if {[llength $parts] % 2 == 0} {
        set last [string last "\"" $text]
        error "liberty: $source line [expr {$line - 1 + [LineAt $text $last]}]: unterminated string"
    }
    set strings {}
    set outside {}
    set odd 0
    foreach part $parts {
        if {$odd} {
            lappend strings "\"$part\""
            lappend outside ""
        } else {
            lappend outside $part
        }
        set odd [expr {!$odd}]
    }
    # The mapped text is read as a Tcl list, so braces, backslashes and newlines go in escaped
    set tokens [lrange [string map {"\x01\x01" " \x01 " "\{" " \\\{ " "\}" " \\\} " "\\" " \\\\ "
        "\n" " \\n " "(" " ( " ")" " ) " ";" " ; " ":" " : " "," " , "} [join $outside "\x01"]] 0 end]
    foreach position [lsearch -all -exact $tokens "\x01"] string $strings {
        lset tokens $position $string
    }
    return [Lines $tokens]
}

# A string that spans lines is followed by its newlines, which the parser takes as blanks
proc ::isotau::liberty::Lines {tokens} {
    foreach position [lreverse [lsearch -all -glob $tokens "\"*\n*"]] {
        set newlines [lrepeat [regexp -all "\n" [lindex $tokens $position]] "\n"]
        set tokens [linsert $tokens [expr {$position + 1}] {*}$newlines]
    }
    return $tokens
}

# Comments become blanks that keep their newlines; a /* inside a string is left alone
proc ::isotau::liberty::StripComments {text source line} {
    if {[string first "/*" $text] < 0} {
        return $text
    }
    set result ""
    set position 0
    set quotes 0
    while {[set start [string first "/*" $text $position]] >= 0} {
        set before [string range $text $position [expr {$start - 1}]]
        incr quotes [regexp -all "\"" $before]
        if {$quotes % 2 == 1} {
            append result $before "/*"
            set position [expr {$start + 2}]
            continue
        }
        set end [string first "*/" $text [expr {$start + 2}]]
        if {$end < 0} {
            error "liberty: $source line [expr {$line - 1 + [LineAt $text $start]}]: unterminated comment"
        }
        set comment [string range $text $start [expr {$end + 1}]]
        append result $before " " [string repeat "\n" [regexp -all "\n" $comment]]
        set position [expr {$end + 2}]
    }
    append result [string range $text $position end]
    return $result
}

proc ::isotau::liberty::OnlyBlank {tokens index} {
    foreach token [lrange $tokens $index end] {
        if {$token ni {"\n" ";"}} {
            return 0
        }
    }
    return 1
}

# Find `cell (NAME)` at the start of a line; returns {start end} of the match or {}
proc ::isotau::liberty::CellStarts {text} {
    return [regexp -all -indices -inline -- {(?:^|\n)[ \t]*cell[ \t]*\([ \t]*"?[^")\n]*"?[ \t]*\)} $text]
}

proc ::isotau::liberty::LineAt {text offset} {
    if {$offset <= 0} {
        return 1
    }
    return [expr {1 + [regexp -all "\n" [string range $text 0 [expr {$offset - 1}]]]}]
}

# The library group with every statement ahead of the first cell
proc ::isotau::liberty::header {file} {
    set text [Slurp $file]
    set starts [CellStarts $text]
    if {[llength $starts] == 0} {
        set statements [Parse $text $file 1 closed]
        set library [Library $statements $file]
        set kept {}
        foreach statement [dict get $library body] {
            if {!([dict get $statement kind] eq "group" && [dict get $statement name] eq "cell")} {
                lappend kept $statement
            }
        }
        dict set library body $kept
        return $library
    }
    set cut [lindex $starts 0 0]
    set statements [Parse [string range $text 0 $cut] $file 1 open]
    return [Library $statements $file]
}

proc ::isotau::liberty::Library {statements file} {
    set libraries {}
    foreach statement $statements {
        if {[dict get $statement kind] eq "group" && [dict get $statement name] eq "library"} {
            lappend libraries $statement
        } else {
            error "liberty: $file line [dict get $statement line]: [dict get $statement name] outside the library group"
        }
    }
    if {[llength $libraries] != 1} {
        error "liberty: $file holds [llength $libraries] library groups, not one"
    }
    return [lindex $libraries 0]
}

# One cell's group, found by text search and parsed alone
proc ::isotau::liberty::cell_group {file cell} {
    set text [Slurp $file]
    set starts [CellStarts $text]
    set found {}
    set position 0
    foreach range $starts {
        set match [string range $text {*}$range]
        if {[regexp {\(\s*"?([^")\s]*)"?\s*\)} $match -> name] && $name eq $cell} {
            lappend found $position
        }
        incr position
    }
    if {[llength $found] == 0} {
        error "liberty: $file has no cell $cell"
    }
    if {[llength $found] > 1} {
        error "liberty: $file has cell $cell [llength $found] times"
    }
    set position [lindex $found 0]
    set first [lindex $starts $position 0]
    if {[string index $text $first] eq "\n"} {
        incr first
    }
    if {$position + 1 < [llength $starts]} {
        set last [lindex $starts $position+1 0]
        set mode closed
    } else {
        set last [string length $text]
        set mode tail
    }
    set statements [Parse [string range $text $first [expr {$last - 1}]] $file [LineAt $text $first] $mode]
    set group [lindex $statements 0]
    if {[dict get $group kind] ne "group" || [dict get $group name] ne "cell"} {
        error "liberty: $file line [dict get $group line]: cell $cell does not parse as a group"
    }
    return $group
}

# ACCESS

proc ::isotau::liberty::unquote {raw} {
    if {[string length $raw] >= 2 && [string index $raw 0] eq "\"" && [string index $raw end] eq "\""} {
        return [string range $raw 1 end-1]
    }
    return $raw
}

proc ::isotau::liberty::Where {group} {
    return "[dict get $group file] line [dict get $group line]"
}

# Child groups of GROUP of one type, optionally with a given first argument
proc ::isotau::liberty::groups {group type args} {
    set found {}
    foreach statement [dict get $group body] {
        if {[dict get $statement kind] ne "group" || [dict get $statement name] ne $type} continue
        if {[llength $args] > 0 && [unquote [lindex [dict get $statement args] 0]] ne [lindex $args 0]} continue
        lappend found $statement
    }
    return $found
}

proc ::isotau::liberty::has_attribute {group name} {
    foreach statement [dict get $group body] {
        if {[dict get $statement kind] eq "simple" && [dict get $statement name] eq $name} {
            return 1
        }
    }
    return 0
}

proc ::isotau::liberty::attribute {group name} {
    set found {}
    foreach statement [dict get $group body] {
        if {[dict get $statement kind] eq "simple" && [dict get $statement name] eq $name} {
            lappend found [unquote [dict get $statement value]]
        }
    }
    if {[llength $found] == 0} {
        error "liberty: [Where $group]: [dict get $group name] has no $name"
    }
    if {[llength $found] > 1} {
        error "liberty: [Where $group]: [dict get $group name] has $name [llength $found] times"
    }
    return [lindex $found 0]
}

# Argument lists (unquoted) of every complex attribute NAME in GROUP
proc ::isotau::liberty::complex_values {group name} {
    set found {}
    foreach statement [dict get $group body] {
        if {[dict get $statement kind] eq "complex" && [dict get $statement name] eq $name} {
            lappend found [lmap argument [dict get $statement args] {unquote $argument}]
        }
    }
    return $found
}

# "0.01, 0.5, 1.5" -> {0.01 0.5 1.5}
proc ::isotau::liberty::numbers {text {where "number list"}} {
    set result {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![string is double -strict $item]} {
            error "liberty: $where: '$item' is not a number"
        }
        lappend result [Number $item]
    }
    return $result
}

# UNITS
# Scale of a Liberty unit to SI: "1ns", "1pf" or a pair {1.0 pf}.
proc ::isotau::liberty::unit_scale {text kind} {
    set text [string tolower [string map {\" {} , { }} $text]]
    if {[llength $text] == 2} {
        lassign $text factor name
    } elseif {[regexp {^\s*([0-9.eE+-]+)\s*([a-z]+)\s*$} $text -> factor name]} {
    } else {
        error "unit '$text' of $kind does not parse"
    }
    if {![string is double -strict $factor] || !($factor > 0)} {
        error "unit '$text' of $kind has no positive scale"
    }
    set prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1.0 k 1e3}
    set base [dict get {time s capacitance f power w} $kind]
    if {![regexp "^(\[fpnumk\]?)$base\$" $name -> prefix]} {
        error "unit '$text' is not a $kind unit"
    }
    expr {double($factor) * [dict get $prefixes $prefix]}
}

# An SI value in the library's unit of scale SCALE
proc ::isotau::liberty::InUnit {value scale what} {
    if {![string is double -strict $value]} {
        error "liberty: $what '$value' is not a number"
    }
    expr {$value / $scale}
}

# WRITING

proc ::isotau::liberty::Number {value {what number}} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "liberty: $what '$value' is not a finite number"
    }
    set text [format %.10g $value]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

proc ::isotau::liberty::Quote {value what} {
    if {[string first "\"" $value] >= 0 || [string first "\n" $value] >= 0} {
        error "liberty: $what '$value' cannot be written as a string"
    }
    return "\"$value\""
}

proc ::isotau::liberty::Need {dictionary key what} {
    if {![dict exists $dictionary $key]} {
        error "liberty: $what has no $key"
    }
    return [dict get $dictionary $key]
}

# Index list written as "a, b, c", checked to rise
proc ::isotau::liberty::IndexText {values what} {
    if {[llength $values] == 0} {
        error "liberty: $what is empty"
    }
    set previous {}
    set words {}
    foreach value $values {
        set text [Number $value $what]
        if {$previous ne "" && !($value > $previous)} {
            error "liberty: $what does not rise at $value"
        }
        set previous $value
        lappend words $text
    }
    return [join $words ", "]
}

proc ::isotau::liberty::TableKind {table what} {
    switch -- $table {
        cell_rise - cell_fall - rise_transition - fall_transition { return delay }
        rise_constraint - fall_constraint { return constraint }
    }
    error "liberty: $what: table $table is not one the writer knows"
}

# Template name and body for a table of given kind and shape
proc ::isotau::liberty::Template {kind sizes} {
    switch -- $kind {
        delay { set variables {input_net_transition total_output_net_capacitance} }
        constraint { set variables {related_pin_transition constrained_pin_transition} }
    }
    set name "isotau_${kind}_[join $sizes x]"
    set lines {}
    set axis 0
    foreach size $sizes {
        incr axis
        lappend lines "variable_$axis : [lindex $variables $axis-1];"
    }
    set axis 0
    foreach size $sizes {
        incr axis
        set placeholder {}
        for {set position 1} {$position <= $size} {incr position} {
            lappend placeholder $position
        }
        lappend lines "index_$axis (\"[join $placeholder {, }]\");"
    }
    return [list $name $lines]
}

proc ::isotau::liberty::TableLines {name table template indent what} {
    set lines {}
    set index_1 [Need $table index_1 $what]
    set values [Need $table values $what]
    lappend lines "$indent$name (\"$template\") \{"
    lappend lines "$indent    index_1 (\"[IndexText $index_1 "$what index_1"]\");"
    if {[dict exists $table index_2]} {
        set index_2 [dict get $table index_2]
        lappend lines "$indent    index_2 (\"[IndexText $index_2 "$what index_2"]\");"
        if {[llength $values] != [llength $index_1]} {
            error "liberty: $what has [llength $values] rows for [llength $index_1] index_1 values"
        }
        set rows {}
        foreach row $values {
            if {[llength $row] != [llength $index_2]} {
                error "liberty: $what has a row of [llength $row] values for [llength $index_2] index_2 values"
            }
            lappend rows "\"[join [lmap value $row {Number $value "$what value"}] {, }]\""
        }
        set last [expr {[llength $rows] - 1}]
        set position 0
        foreach row $rows {
            set text [expr {$position == 0 ? "$indent    values ($row" : "$indent        $row"}]
            lappend lines [expr {$position == $last ? "$text);" : "$text, \\"}]
            incr position
        }
    } else {
        if {[llength $values] != [llength $index_1]} {
            error "liberty: $what has [llength $values] values for [llength $index_1] index_1 values"
        }
        lappend lines "$indent    values (\"[join [lmap value $values {Number $value "$what value"}] {, }]\");"
    }
    lappend lines "$indent\}"
    return $lines
}

proc ::isotau::liberty::TableShape {table what} {
    set sizes [list [llength [Need $table index_1 $what]]]
    if {[dict exists $table index_2]} {
        lappend sizes [llength [dict get $table index_2]]
    }
    return $sizes
}

# Header attribute lines from a corner header dict
proc ::isotau::liberty::HeaderLines {header} {
    set what "header of corner [Need $header corner header]"
    set lines {}
    lappend lines "delay_model : \"table_lookup\";"
    set units [Need $header units $what]
    foreach unit {time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit} {
        lappend lines "$unit : [Quote [Need $units $unit "$what units"] $unit];"
    }
    set load [Need $units capacitive_load_unit "$what units"]
    if {[llength $load] != 2} {
        error "liberty: $what capacitive_load_unit '$load' is not a scale and a unit"
    }
    lappend lines "capacitive_load_unit ([Number [lindex $load 0] capacitive_load_unit], [Quote [lindex $load 1] capacitive_load_unit]);"
    set thresholds [Need $header thresholds $what]
    foreach kind {input_threshold_pct output_threshold_pct slew_lower_threshold_pct slew_upper_threshold_pct} {
        foreach edge {rise fall} {
            set name ${kind}_$edge
            lappend lines "$name : [Number [Need $thresholds $name "$what thresholds"] $name];"
        }
    }
    lappend lines "slew_derate_from_library : [Number [Need $header slew_derate_from_library $what] slew_derate_from_library];"
    foreach name {nom_process nom_temperature nom_voltage} {
        lappend lines "$name : [Number [Need $header $name $what] $name];"
    }
    set conditions [Need $header operating_conditions $what]
    set condition_name [Need $conditions name "$what operating_conditions"]
    lappend lines "operating_conditions ([Quote $condition_name operating_conditions]) \{"
    foreach name {process temperature voltage} {
        lappend lines "    $name : [Number [Need $conditions $name "$what operating_conditions"] $name];"
    }
    if {[dict exists $conditions tree_type]} {
        lappend lines "    tree_type : [Quote [dict get $conditions tree_type] tree_type];"
    }
    lappend lines "\}"
    lappend lines "default_operating_conditions : [Quote $condition_name default_operating_conditions];"
    set map [Need $header voltage_map $what]
    if {[dict size $map] == 0} {
        error "liberty: $what has an empty voltage_map"
    }
    dict for {rail voltage} $map {
        lappend lines "voltage_map ([Quote $rail voltage_map], [Number $voltage voltage_map]);"
    }
    return $lines
}

proc ::isotau::liberty::GroupLines {group what} {
    variable group_strings
    set type [Need $group type $what]
    set lines {}
    switch -- $type {
        ff - latch {
            set names [Need $group names $what]
            if {[llength $names] != 2} {
                error "liberty: $what names '$names' are not two variables"
            }
            lappend lines "$type ([Quote [lindex $names 0] $type], [Quote [lindex $names 1] $type]) \{"
            dict for {key value} $group {
                if {$key in {type names}} continue
                if {$key ni $group_strings} {
                    error "liberty: $what has $key, which is not a $type attribute"
                }
                lappend lines "    $key : [Quote $value $key];"
            }
            lappend lines "\}"
        }
        statetable {
            set inputs [Need $group inputs $what]
            set internal [Need $group internal $what]
            set rows [Need $group table $what]
            dict for {key value} $group {
                if {$key ni {type inputs internal table}} {
                    error "liberty: $what has $key, which is not a statetable attribute"
                }
            }
            lappend lines "statetable ([Quote [join $inputs " "] statetable], [Quote [join $internal " "] statetable]) \{"
            lappend lines "    table : [Quote [join $rows ", "] table];"
            lappend lines "\}"
        }
        default {
            error "liberty: $what type $type is not ff, latch or statetable"
        }
    }
    return $lines
}

proc ::isotau::liberty::TimingLines {timing templates_name defines_name time_scale what} {
    upvar 1 $templates_name templates $defines_name defines
    variable defined
    variable table_order
    variable timing_keys
    dict for {key value} $timing {
        if {$key ni $timing_keys} {
            error "liberty: $what has $key, which the writer does not know"
        }
    }
    set lines {}
    lappend lines "timing () \{"
    lappend lines "    related_pin : [Quote [Need $timing related_pin $what] related_pin];"
    lappend lines "    timing_type : [Quote [Need $timing timing_type $what] timing_type];"
    foreach key {timing_sense when sdf_cond related_output_pin} {
        if {[dict exists $timing $key]} {
            lappend lines "    $key : [Quote [dict get $timing $key] $key];"
        }
    }
    if {[dict exists $timing comments]} {
        foreach comment [dict get $timing comments] {
            lappend lines "    /* [CheckComment $comment] */"
        }
    }
    if {[dict exists $timing attributes]} {
        dict for {name value} [dict get $timing attributes] {
            if {![dict exists $defined $name]} {
                error "liberty: $what attribute $name is not one the writer can define"
            }
            lassign [dict get $defined $name] group type quantity
            dict set defines $name [list $group $type]
            if {$quantity eq "time"} {
                set value [InUnit $value $time_scale "$what $name"]
            }
            lappend lines "    $name : [Number $value $name];"
        }
    }
    set tables [Need $timing tables $what]
    if {[dict size $tables] == 0} {
        error "liberty: $what has no tables"
    }
    dict for {name table} $tables {
        TableKind $name $what
    }
    foreach name $table_order {
        if {![dict exists $tables $name]} continue
        set table [dict get $tables $name]
        set kind [TableKind $name $what]
        lassign [Template $kind [TableShape $table "$what $name"]] template body
        dict set templates $template $body
        lappend lines {*}[TableLines $name $table $template "    " "$what $name"]
    }
    lappend lines "\}"
    return $lines
}

proc ::isotau::liberty::CellLines {results header templates_name defines_name} {
    upvar 1 $templates_name templates $defines_name defines
    variable pin_numbers
    variable pin_strings
    variable cell_strings
    set cell [Need $results cell results]
    set what "cell $cell"
    set lines {}
    lappend lines "cell ([Quote $cell cell]) \{"
    lappend lines "    area : [Number [Need $results area $what] area];"
    if {[dict exists $results attributes]} {
        dict for {name value} [dict get $results attributes] {
            if {$name ni $cell_strings} {
                error "liberty: $what attribute $name is not one the writer knows"
            }
            lappend lines "    $name : [Quote $value $name];"
        }
    }

    # LEAKAGE
    lappend lines "    cell_leakage_power : [Number [Need $results cell_leakage_power $what] cell_leakage_power];"
    foreach state [Need $results leakage $what] {
        lappend lines "    leakage_power () \{"
        lappend lines "        when : [Quote [Need $state when "$what leakage"] when];"
        lappend lines "        value : [Number [Need $state value "$what leakage"] "leakage value"];"
        lappend lines "    \}"
    }

    # POWER PINS
    set map [dict get $header voltage_map]
    dict for {pin attributes} [Need $results pg_pins $what] {
        set voltage_name $pin
        if {[dict exists $attributes voltage_name]} {
            set voltage_name [dict get $attributes voltage_name]
        }
        if {![dict exists $map $voltage_name]} {
            error "liberty: $what pg_pin $pin names voltage $voltage_name, which the header's voltage_map lacks"
        }
        lappend lines "    pg_pin ([Quote $pin pg_pin]) \{"
        lappend lines "        pg_type : [Quote [Need $attributes pg_type "$what pg_pin $pin"] pg_type];"
        lappend lines "        voltage_name : [Quote $voltage_name voltage_name];"
        dict for {key value} $attributes {
            switch -- $key {
                pg_type - voltage_name {}
                related_bias_pin - physical_connection {
                    lappend lines "        $key : [Quote $value $key];"
                }
                default {
                    error "liberty: $what pg_pin $pin has $key, which the writer does not know"
                }
            }
        }
        lappend lines "    \}"
    }

    # STORAGE
    foreach line [GroupLines [Need $results group $what] "$what group"] {
        lappend lines "    $line"
    }

    # PINS AND TIMING
    set timings [Need $results timing $what]
    set pins [Need $results pins $what]
    set time_scale [unit_scale [Need [Need $header units "header"] time_unit "header units"] time]
    foreach timing $timings {
        set pin [Need $timing pin "$what timing"]
        if {![dict exists $pins $pin]} {
            error "liberty: $what has a timing group on pin $pin, which is not among its pins"
        }
    }
    dict for {pin attributes} $pins {
        lappend lines "    pin ([Quote $pin pin]) \{"
        Need $attributes direction "$what pin $pin"
        dict for {key value} $attributes {
            # role and pg come from the arc file and are not written
            if {$key in {role pg}} continue
            if {$key ni $pin_numbers && $key ni $pin_strings} {
                error "liberty: $what pin $pin has $key, which the writer does not know"
            }
        }
        foreach key $pin_strings {
            if {[dict exists $attributes $key]} {
                lappend lines "        $key : [Quote [dict get $attributes $key] $key];"
            }
        }
        foreach key $pin_numbers {
            if {[dict exists $attributes $key]} {
                lappend lines "        $key : [Number [dict get $attributes $key] "pin $pin $key"];"
            }
        }
        foreach timing $timings {
            if {[dict get $timing pin] ne $pin} continue
            set label "$what timing [dict get $timing pin] [Need $timing related_pin "$what timing"] [Need $timing timing_type "$what timing"]"
            foreach line [TimingLines $timing templates defines $time_scale $label] {
                lappend lines "        $line"
            }
        }
        lappend lines "    \}"
    }
    lappend lines "\}"
    return $lines
}

proc ::isotau::liberty::CheckComment {text} {
    if {[string first "*/" $text] >= 0 || [string first "\n" $text] >= 0} {
        error "liberty: '$text' cannot go into a comment"
    }
    return $text
}

# Assemble a whole library from its parts
proc ::isotau::liberty::LibraryText {name comments header_lines defines templates cell_blocks} {
    set lines {}
    lappend lines "library ([Quote $name library]) \{"
    foreach comment $comments {
        lappend lines "    /* $comment */"
    }
    foreach line $header_lines {
        lappend lines "    $line"
    }
    foreach name [lsort [dict keys $defines]] {
        lassign [dict get $defines $name] group type
        lappend lines "    define ($name, $group, $type);"
    }
    foreach name [lsort [dict keys $templates]] {
        lappend lines "    lu_table_template ([Quote $name lu_table_template]) \{"
        foreach line [dict get $templates $name] {
            lappend lines "        $line"
        }
        lappend lines "    \}"
    }
    foreach block $cell_blocks {
        lappend lines ""
        foreach line $block {
            lappend lines "    $line"
        }
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

proc ::isotau::liberty::WriteText {file text} {
    file mkdir [file dirname $file]
    set temporary $file.[pid].[clock microseconds]
    set channel [open $temporary w]
    fconfigure $channel -encoding utf-8 -translation lf
    puts -nonewline $channel $text
    close $channel
    file rename -force -- $temporary $file
}

# Write one cell as a whole library. The run comes from RESULTS (key run) or HEADER.
proc ::isotau::liberty::write_cell {results header file} {
    set corner [Need [Need $results corner results] name "results corner"]
    set header_corner [Need $header corner header]
    if {$corner ne $header_corner} {
        error "liberty: results are for corner $corner and the header for $header_corner"
    }
    if {[dict exists $results run]} {
        set run [dict get $results run]
    } elseif {[dict exists $header run]} {
        set run [dict get $header run]
    } else {
        error "liberty: neither the results nor the header name the run"
    }
    set comments [list "isotau run: [CheckComment $run]"]
    if {[dict exists $header unlike_kit] && [dict get $header unlike_kit] ne ""} {
        lappend comments "isotau unlike_kit: [CheckComment [dict get $header unlike_kit]]"
    }
    set header_lines [HeaderLines $header]
    set templates {}
    set defines {}
    set block [CellLines $results $header templates defines]
    WriteText $file [LibraryText isotau_hd_$corner $comments $header_lines $defines $templates [list $block]]
    return $file
}

# MERGING

proc ::isotau::liberty::Emit {statement indent} {
    set name [dict get $statement name]
    switch -- [dict get $statement kind] {
        simple { return [list "$indent$name : [dict get $statement value];"] }
        complex {
            set arguments [dict get $statement args]
            if {$name ne "values" || [llength $arguments] < 2} {
                return [list "$indent$name ([join $arguments {, }]);"]
            }
            set lines [list "$indent$name ([lindex $arguments 0], \\"]
            foreach row [lrange $arguments 1 end-1] {
                lappend lines "$indent    $row, \\"
            }
            lappend lines "$indent    [lindex $arguments end]);"
            return $lines
        }
    }
    set lines [list "$indent$name ([join [dict get $statement args] {, }]) \{"]
    foreach child [dict get $statement body] {
        lappend lines {*}[Emit $child "$indent    "]
    }
    lappend lines "$indent\}"
    return $lines
}

# Statement without line and file, for comparison
proc ::isotau::liberty::Plain {statement} {
    set plain [list [dict get $statement kind] [dict get $statement name]]
    switch -- [dict get $statement kind] {
        simple { lappend plain [dict get $statement value] }
        complex { lappend plain [dict get $statement args] }
        group {
            lappend plain [dict get $statement args] [lmap child [dict get $statement body] {Plain $child}]
        }
    }
    return $plain
}

proc ::isotau::liberty::merge {files out} {
    if {[llength $files] == 0} {
        error "liberty: nothing to merge into $out"
    }
    set comments {}
    set defines {}
    set templates {}
    set cells {}
    set blocks {}
    set reference {}
    foreach file $files {
        set text [Slurp $file]
        set found [regexp -all -inline {/\* (isotau [a-z_]+: [^\n]*?) \*/} $text]
        if {[llength $found] == 0} {
            error "liberty: $file names no isotau run"
        }
        foreach {whole comment} $found {
            if {$comment ni $comments} {
                lappend comments $comment
            }
        }
        set library [Library [Parse $text $file 1 closed] $file]
        set name [unquote [lindex [dict get $library args] 0]]
        set header {}
        foreach statement [dict get $library body] {
            set kind [dict get $statement kind]
            set type [dict get $statement name]
            if {$kind eq "group" && $type eq "cell"} {
                set cell [unquote [lindex [dict get $statement args] 0]]
                if {[dict exists $cells $cell]} {
                    error "liberty: $file repeats cell $cell from [dict get $cells $cell]"
                }
                dict set cells $cell $file
                lappend blocks [Emit $statement ""]
            } elseif {$kind eq "group" && $type eq "lu_table_template"} {
                set template [unquote [lindex [dict get $statement args] 0]]
                set body [lmap child [dict get $statement body] {lindex [Emit $child ""] 0}]
                if {[dict exists $templates $template] && [dict get $templates $template] ne $body} {
                    error "liberty: $file line [dict get $statement line]: template $template differs from the one in an earlier file"
                }
                dict set templates $template $body
            } elseif {$kind eq "complex" && $type eq "define"} {
                set arguments [dict get $statement args]
                set defined [lindex $arguments 0]
                if {[dict exists $defines $defined] && [dict get $defines $defined] ne [lrange $arguments 1 end]} {
                    error "liberty: $file line [dict get $statement line]: define of $defined differs from an earlier file"
                }
                dict set defines $defined [lrange $arguments 1 end]
            } else {
                lappend header $statement
            }
        }
        set plain [list $name [lmap statement $header {Plain $statement}]]
        if {$reference eq ""} {
            set reference $plain
            set header_lines {}
            foreach statement $header {
                lappend header_lines {*}[Emit $statement ""]
            }
            set library_name $name
            set first $file
        } elseif {$plain ne $reference} {
            error "liberty: the header of $file differs from that of $first[HeaderDifference $reference $plain]"
        }
    }
    WriteText $out [LibraryText $library_name $comments $header_lines $defines $templates $blocks]
    return $out
}

proc ::isotau::liberty::HeaderDifference {reference plain} {
    if {[lindex $reference 0] ne [lindex $plain 0]} {
        return " (library [lindex $plain 0] against [lindex $reference 0])"
    }
    set ours [lindex $reference 1]
    set theirs [lindex $plain 1]
    set length [expr {max([llength $ours], [llength $theirs])}]
    for {set index 0} {$index < $length} {incr index} {
        if {[lindex $ours $index] ne [lindex $theirs $index]} {
            set statement [lindex $theirs $index]
            if {$statement eq ""} {
                set statement [lindex $ours $index]
            }
            return " at [lindex $statement 1]"
        }
    }
    return ""
}

# READING WRITTEN TABLES

# Timing groups of CELL in FILE, in the shape the writer takes
proc ::isotau::liberty::tables {file cell} {
    variable table_order
    set group [cell_group $file $cell]
    set result {}
    foreach pin [groups $group pin] {
        set pin_name [unquote [lindex [dict get $pin args] 0]]
        foreach timing [groups $pin timing] {
            set entry [dict create pin $pin_name]
            foreach key {related_pin timing_type} {
                dict set entry $key [attribute $timing $key]
            }
            foreach key {timing_sense when sdf_cond related_output_pin} {
                if {[has_attribute $timing $key]} {
                    dict set entry $key [attribute $timing $key]
                }
            }
            set attributes {}
            foreach statement [dict get $timing body] {
                if {[dict get $statement kind] eq "simple" && [string match metastability_* [dict get $statement name]]} {
                    dict set attributes [dict get $statement name] [Number [unquote [dict get $statement value]] \
                        "[Where $timing] [dict get $statement name]"]
                }
            }
            if {[dict size $attributes] > 0} {
                dict set entry attributes $attributes
            }
            set tables {}
            foreach name $table_order {
                foreach table [groups $timing $name] {
                    dict set tables $name [ReadTable $table "[Where $timing] $name"]
                }
            }
            dict set entry tables $tables
            lappend result $entry
        }
    }
    return $result
}

proc ::isotau::liberty::ReadTable {group what} {
    set table {}
    foreach axis {index_1 index_2} {
        set found [complex_values $group $axis]
        if {[llength $found] > 1} {
            error "liberty: $what has $axis [llength $found] times"
        }
        if {[llength $found] == 1} {
            dict set table $axis [numbers [lindex $found 0 0] "$what $axis"]
        }
    }
    if {![dict exists $table index_1]} {
        error "liberty: $what has no index_1"
    }
    set found [complex_values $group values]
    if {[llength $found] != 1} {
        error "liberty: $what has [llength $found] values attributes"
    }
    set rows [lmap row [lindex $found 0] {numbers $row "$what values"}]
    if {[dict exists $table index_2]} {
        dict set table values $rows
    } else {
        if {[llength $rows] != 1} {
            error "liberty: $what has [llength $rows] rows and no index_2"
        }
        dict set table values [lindex $rows 0]
    }
    return $table
}

# INTERPOLATION

# Lower index of the interval used for X, the first or last interval outside the axis
proc ::isotau::liberty::Interval {axis x what} {
    set count [llength $axis]
    if {$count == 0} {
        error "liberty: $what is empty"
    }
    for {set index 1} {$index < $count} {incr index} {
        if {!([lindex $axis $index] > [lindex $axis $index-1])} {
            error "liberty: $what does not rise at [lindex $axis $index]"
        }
    }
    if {$count == 1} {
        return 0
    }
    set lower 0
    while {$lower < $count - 2 && $x > [lindex $axis $lower+1]} {
        incr lower
    }
    return $lower
}

proc ::isotau::liberty::Weight {axis lower x} {
    if {[llength $axis] == 1} {
        return [list 0 0 0.0]
    }
    set x0 [lindex $axis $lower]
    set x1 [lindex $axis $lower+1]
    return [list $lower [expr {$lower + 1}] [expr {($x - $x0) / double($x1 - $x0)}]]
}

# Bilinear in index_1 and index_2 (linear for a 1-D table), extrapolating outside the axes
proc ::isotau::liberty::interpolate {table x args} {
    if {![dict exists $table index_1] || ![dict exists $table values]} {
        error "liberty: interpolate needs index_1 and values"
    }
    if {![string is double -strict $x]} {
        error "liberty: interpolate at '$x', which is not a number"
    }
    set index_1 [dict get $table index_1]
    set values [dict get $table values]
    lassign [Weight $index_1 [Interval $index_1 $x index_1] $x] i0 i1 u
    if {![dict exists $table index_2]} {
        if {[llength $args] > 0} {
            error "liberty: interpolate got a second coordinate for a table without index_2"
        }
        if {[llength $values] != [llength $index_1]} {
            error "liberty: table has [llength $values] values for [llength $index_1] index_1 values"
        }
        set v0 [lindex $values $i0]
        set v1 [lindex $values $i1]
        return [expr {$v0 + $u * ($v1 - $v0)}]
    }
    if {[llength $args] != 1} {
        error "liberty: interpolate needs one second coordinate for a table with index_2"
    }
    set y [lindex $args 0]
    if {![string is double -strict $y]} {
        error "liberty: interpolate at '$y', which is not a number"
    }
    set index_2 [dict get $table index_2]
    if {[llength $values] != [llength $index_1]} {
        error "liberty: table has [llength $values] rows for [llength $index_1] index_1 values"
    }
    foreach row $values {
        if {[llength $row] != [llength $index_2]} {
            error "liberty: table has a row of [llength $row] values for [llength $index_2] index_2 values"
        }
    }
    lassign [Weight $index_2 [Interval $index_2 $y index_2] $y] j0 j1 w
    set v00 [lindex $values $i0 $j0]
    set v01 [lindex $values $i0 $j1]
    set v10 [lindex $values $i1 $j0]
    set v11 [lindex $values $i1 $j1]
    return [expr {(1 - $u) * (1 - $w) * $v00 + (1 - $u) * $w * $v01 + $u * (1 - $w) * $v10 + $u * $w * $v11}]
}
