package require Tcl 8.6
package require isotau::liberty
package require isotau::discover
package provide isotau::arcset 1.0

namespace eval ::isotau::arcset {
    namespace export arc_file shipped discovered compare counts report pending_check

    variable storage_types {ff latch ff_bank latch_bank statetable}
    variable compared_types {ff latch}
    variable functions {clocked_on clocked_on_also next_state enable enable_also data_in clear preset}
    variable variable_limit 12   ;# truth tables of up to 4096 rows
    variable kinds {missing extra timing_type group function not_compared}
}

# SHIPPED SIDE

# Arcs and storage group of CELL in the Liberty file LIBERTY
proc ::isotau::arcset::shipped {liberty cell} {
    if {[catch {::isotau::liberty::cell_group $liberty $cell} group]} {
        error "arcset: shipped Liberty of $cell: $group"
    }
    set where "arcset: $liberty cell $cell"

    # TIMING GROUPS
    set arcs {}
    foreach statement [dict get $group body] {
        if {[dict get $statement kind] eq "group" && [dict get $statement name] in {bus bundle}} {
            error "$where line [dict get $statement line]: [dict get $statement name] groups are not read"
        }
    }
    foreach pin_group [::isotau::liberty::groups $group pin] {
        set names [lmap name [dict get $pin_group args] {::isotau::liberty::unquote [string trim $name]}]
        if {[llength $names] == 0 || "" in $names} {
            error "$where line [dict get $pin_group line]: pin group without a name"
        }
        foreach timing [::isotau::liberty::groups $pin_group timing] {
            set line [dict get $timing line]
            if {![::isotau::liberty::has_attribute $timing related_pin]} {
                error "$where line $line: timing group of pin [join $names ,] has no related_pin"
            }
            if {[catch {::isotau::liberty::attribute $timing related_pin} related]} {
                error "$where line $line: $related"
            }
            if {[llength $related] == 0} {
                error "$where line $line: timing group of pin [join $names ,] has an empty related_pin"
            }

            # Liberty's default timing_type is combinational
            set type combinational
            if {[::isotau::liberty::has_attribute $timing timing_type]} {
                if {[catch {::isotau::liberty::attribute $timing timing_type} type]} {
                    error "$where line $line: $type"
                }
            }
            foreach pin $names {
                foreach from $related {
                    dict set arcs [list $pin $from $type] 1
                }
            }
        }
    }
    if {[dict size $arcs] == 0} {
        error "$where has no timing group"
    }

    # STORAGE GROUP
    variable storage_types
    set found {}
    foreach statement [dict get $group body] {
        if {[dict get $statement kind] eq "group" && [dict get $statement name] in $storage_types} {
            lappend found $statement
        }
    }
    if {[llength $found] > 1} {
        error "$where has [llength $found] storage groups ([join [lmap item $found {dict get $item name}] {, }]), not one"
    }
    if {[llength $found] == 0} {
        set storage [dict create type none]
    } else {
        set item [lindex $found 0]
        set storage [dict create type [dict get $item name] \
            names [lmap name [dict get $item args] {::isotau::liberty::unquote [string trim $name]}]]
        foreach statement [dict get $item body] {
            if {[dict get $statement kind] ne "simple"} continue
            set name [dict get $statement name]
            if {[dict exists $storage $name]} {
                error "$where line [dict get $statement line]: [dict get $item name] has $name twice"
            }
            dict set storage $name [::isotau::liberty::unquote [dict get $statement value]]
        }
    }

    dict create cell $cell source $liberty arcs [lsort [dict keys $arcs]] group $storage
}

# DISCOVERED SIDE

# The arc file FILE, read and checked to hold CELL
proc ::isotau::arcset::arc_file {file cell} {
    if {[catch {::isotau::discover::read $file} arcs]} {
        error "arcset: arc file of $cell: $arcs"
    }
    if {[dict get $arcs cell] ne $cell} {
        error "arcset: $file holds cell [dict get $arcs cell], not $cell"
    }
    return $arcs
}

# The same shape as shipped, from an arc dict of discover::read
proc ::isotau::arcset::discovered {arcs} {
    if {[catch {dict size $arcs}] || ![dict exists $arcs cell]} {
        error "arcset: discovered arcs without a cell"
    }
    set cell [dict get $arcs cell]
    set where "arcset: discovered arcs of $cell"
    foreach key {kind group arcs} {
        if {![dict exists $arcs $key]} {
            error "$where: no $key"
        }
    }

    set triples {}
    set index 0
    foreach arc [dict get $arcs arcs] {
        if {[catch {dict size $arc}]} {
            error "$where: arc $index is not a dictionary"
        }
        foreach key {pin related_pin timing_type} {
            if {![dict exists $arc $key] || [dict get $arc $key] eq ""} {
                error "$where: arc $index has no $key"
            }
        }
        dict set triples [list [dict get $arc pin] [dict get $arc related_pin] [dict get $arc timing_type]] 1
        incr index
    }
    if {[dict size $triples] == 0} {
        error "$where: no arcs"
    }

    set storage [dict get $arcs group]
    if {[catch {dict size $storage}] || ![dict exists $storage type]} {
        error "$where: group has no type"
    }
    set types {flip_flop ff latch latch clock_gate statetable}
    if {![dict exists $types [dict get $arcs kind]]} {
        error "$where: kind '[dict get $arcs kind]' is not flip_flop, latch or clock_gate"
    }
    set expected [dict get $types [dict get $arcs kind]]
    if {[dict get $storage type] ne $expected} {
        error "$where: kind [dict get $arcs kind] with a [dict get $storage type] group"
    }

    dict create cell $cell source "discovery" arcs [lsort [dict keys $triples]] group $storage
}

# COMPARISON

proc ::isotau::arcset::Row {cell kind pin related shipped discovered text {attribute ""}} {
    dict create cell $cell kind $kind pin $pin related_pin $related attribute $attribute \
        shipped $shipped discovered $discovered text "$cell: $text"
}

# Family of a timing type, paired first when a timing_type changes
proc ::isotau::arcset::Family {type} {
    if {[regexp {^(rising|falling)_edge$} $type]} {
        return edge
    }
    if {[regexp {^(.+)_(rising|falling)$} $type -> stem]} {
        return $stem
    }
    if {$type in {clear preset}} {
        return asynchronous
    }
    if {[regexp {^three_state_} $type]} {
        return three_state
    }
    return $type
}

# Rows for CELL: arcs on one side only, changed timing types, and the storage group
proc ::isotau::arcset::compare {cell discovered shipped} {
    foreach {side shape} [list discovered $discovered shipped $shipped] {
        if {[catch {dict size $shape}]} {
            error "arcset: $side side of $cell is not a dictionary"
        }
        foreach key {cell arcs group} {
            if {![dict exists $shape $key]} {
                error "arcset: $side side of $cell has no $key"
            }
        }
        if {[dict get $shape cell] ne $cell} {
            error "arcset: $side side holds cell [dict get $shape cell], not $cell"
        }
    }

    # ONE SIDE ONLY
    set on_shipped {}
    foreach triple [dict get $shipped arcs] {
        dict set on_shipped $triple 1
    }
    set on_discovered {}
    foreach triple [dict get $discovered arcs] {
        dict set on_discovered $triple 1
    }
    set only {}
    dict for {triple flag} $on_shipped {
        if {![dict exists $on_discovered $triple]} {
            lassign $triple pin related type
            dict lappend only [list $pin $related] shipped $type
        }
    }
    dict for {triple flag} $on_discovered {
        if {![dict exists $on_shipped $triple]} {
            lassign $triple pin related type
            dict lappend only [list $pin $related] discovered $type
        }
    }

    # PAIRING
    # A shipped-only and a discovered-only type on the same pin and related pin
    # are one changed arc. Types of one family (setup_rising, setup_falling) are
    # paired first, so a moved edge does not read as setup against hold.
    set rows {}
    foreach key [lsort [dict keys $only]] {
        lassign $key pin related
        set lost {}
        set gained {}
        foreach {side type} [dict get $only $key] {
            if {$side eq "shipped"} {
                lappend lost $type
            } else {
                lappend gained $type
            }
        }
        set lost [lsort $lost]
        set gained [lsort $gained]
        set pairs {}
        foreach type $lost {
            foreach other $gained {
                if {[Family $type] eq [Family $other]} {
                    lappend pairs [list $type $other]
                    set lost [lsearch -all -inline -exact -not $lost $type]
                    set gained [lsearch -all -inline -exact -not $gained $other]
                    break
                }
            }
        }
        while {[llength $lost] > 0 && [llength $gained] > 0} {
            lappend pairs [list [lindex $lost 0] [lindex $gained 0]]
            set lost [lrange $lost 1 end]
            set gained [lrange $gained 1 end]
        }
        foreach pair [lsort $pairs] {
            lassign $pair type other
            lappend rows [Row $cell timing_type $pin $related $type $other \
                "$related->$pin is $type in the shipped Liberty, $other discovered"]
        }
        foreach type $lost {
            lappend rows [Row $cell missing $pin $related $type "" \
                "$related->$pin $type is in the shipped Liberty, not discovered"]
        }
        foreach type $gained {
            lappend rows [Row $cell extra $pin $related "" $type \
                "$related->$pin $type is discovered, not in the shipped Liberty"]
        }
    }

    concat $rows [CompareGroups $cell [dict get $discovered group] [dict get $shipped group]]
}

proc ::isotau::arcset::CompareGroups {cell discovered shipped} {
    variable compared_types
    variable functions
    set type [dict get $shipped type]
    set other [dict get $discovered type]
    if {$type ne $other} {
        return [list [Row $cell group "" "" $type $other \
            "storage group is $type in the shipped Liberty, $other discovered" type]]
    }
    if {$type ni $compared_types} {
        return [list [Row $cell not_compared "" "" $type $other \
            "$type group is not compared, by function or otherwise" type]]
    }

    set rows {}
    set names [dict get $shipped names]
    set found [expr {[dict exists $discovered names] ? [dict get $discovered names] : ""}]
    if {$names ne $found} {
        lappend rows [Row $cell group "" "" $names $found \
            "$type variables are ($names) in the shipped Liberty, ($found) discovered" names]
    }

    # Attributes other than functions (clear_preset_var1 is L, H, N, T or X) are
    # compared as text, and one found on a single side is a row.
    set attributes [lsort -unique [concat [dict keys $shipped] [dict keys $discovered]]]
    foreach attribute $attributes {
        if {$attribute in {type names}} continue
        set kit [expr {[dict exists $shipped $attribute] ? [dict get $shipped $attribute] : ""}]
        set own [expr {[dict exists $discovered $attribute] ? [dict get $discovered $attribute] : ""}]
        if {$kit eq "" || $own eq ""} {
            if {$kit ne $own} {
                set side [expr {$kit eq "" ? "discovered only" : "shipped only"}]
                lappend rows [Row $cell function "" "" $kit $own \
                    "$type $attribute is \"$kit\" in the shipped Liberty, \"$own\" discovered ($side)" $attribute]
            }
            continue
        }
        if {$attribute ni $functions} {
            if {[string trim $kit] ne [string trim $own]} {
                lappend rows [Row $cell function "" "" $kit $own \
                    "$type $attribute is \"$kit\" in the shipped Liberty, \"$own\" discovered" $attribute]
            }
            continue
        }
        set witness [Differ $kit $own "$cell $type $attribute"]
        if {$witness ne ""} {
            set levels [join [lmap {name level} $witness {string cat $name = $level}] " "]
            lappend rows [Row $cell function "" "" $kit $own \
                "$type $attribute is \"$kit\" in the shipped Liberty, \"$own\" discovered (they differ at $levels)" \
                $attribute]
        }
    }
    return $rows
}

# TRUTH TABLES

proc ::isotau::arcset::Variables {text} {
    lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $text]
}

# {} when the two functions agree on every assignment of the union of their
# variables, else the first assignment on which they differ
proc ::isotau::arcset::Differ {first second what} {
    package require isotau::measure
    variable variable_limit
    set names [lsort -unique [concat [Variables $first] [Variables $second]]]
    if {[llength $names] > $variable_limit} {
        error "arcset: $what: [llength $names] variables, more than the $variable_limit a truth table is built for"
    }
    set count [llength $names]
    for {set row 0} {$row < (1 << $count)} {incr row} {
        set levels {}
        set bit [expr {$count - 1}]
        foreach name $names {
            dict set levels $name [expr {($row >> $bit) & 1}]
            incr bit -1
        }
        foreach {side text} [list shipped $first discovered $second] {
            if {[catch {::isotau::measure::logic $text $levels} value]} {
                error "arcset: $what, $side \"$text\": $value"
            }
            set $side $value
        }
        if {$shipped != $discovered} {
            return $levels
        }
    }
    return {}
}

# REPORT

# Distinct arcs on each side, for the report's cell lines
proc ::isotau::arcset::counts {discovered shipped} {
    dict create shipped [llength [dict get $shipped arcs]] discovered [llength [dict get $discovered arcs]]
}

proc ::isotau::arcset::CellRows {rows cell} {
    set found {}
    foreach row $rows {
        if {[dict get $row cell] eq $cell} {
            lappend found $row
        }
    }
    return $found
}

# Text of build/reports/arcset.txt. CELLS maps each compared cell to its counts.
proc ::isotau::arcset::report {rows cells run} {
    variable kinds
    if {[dict size $cells] == 0} {
        error "arcset: report of no cells"
    }
    foreach row $rows {
        if {![dict exists $cells [dict get $row cell]]} {
            error "arcset: a row names [dict get $row cell], which is not among the compared cells"
        }
        if {[dict get $row kind] ni $kinds} {
            error "arcset: row of [dict get $row cell] has kind '[dict get $row kind]'"
        }
    }
    dict for {cell figures} $cells {
        if {![dict exists $figures shipped] || ![dict exists $figures discovered]} {
            error "arcset: $cell has no counts of shipped and discovered arcs"
        }
    }

    set lines [list "Arc sets discovered by isotau against the shipped Liberty, $run" \
        "Arcs are compared by pin, related pin and timing_type, and the storage group by function." \
        [format "%d cells, %d rows" [dict size $cells] [llength $rows]] ""]

    # CELLS
    set width [tcl::mathfunc::max {*}[lmap cell [dict keys $cells] {string length $cell}]]
    dict for {cell figures} $cells {
        set own [CellRows $rows $cell]
        set verdict equal
        if {[llength $own] > 0} {
            set parts {}
            set tally {}
            foreach row $own {
                dict incr tally [dict get $row kind]
            }
            foreach kind $kinds {
                if {[dict exists $tally $kind]} {
                    lappend parts "[dict get $tally $kind] $kind"
                }
            }
            set verdict "[llength $own] rows ([join $parts {, }])"
        }
        lappend lines [format "%-*s  %3d shipped arcs  %3d discovered  %s" $width $cell \
            [dict get $figures shipped] [dict get $figures discovered] $verdict]
    }

    # ROWS
    if {[llength $rows] > 0} {
        lappend lines ""
        foreach row $rows {
            lappend lines [format "%-12s  %s" [dict get $row kind] [dict get $row text]]
        }
    }
    return "[join $lines \n]\n"
}

# PENDING LIST
# A cell with rows must be listed on PENDING as isotau:arcset:CELL, and a
# listed cell must still have rows. Returns the lines to print.
proc ::isotau::arcset::pending_check {rows cells pending} {
    package require isotau::report
    set lines {}
    set problems {}
    foreach cell [dict keys $cells] {
        set key isotau:arcset:$cell
        set own [CellRows $rows $cell]
        set listed [::isotau::report::pending_listed $pending $key]
        if {[llength $own] > 0 && !$listed} {
            lappend problems "$cell differs from the shipped Liberty and $pending has no row $key; first difference: [dict get [lindex $own 0] text]"
        } elseif {[llength $own] == 0 && $listed} {
            lappend problems "$cell now equals the shipped Liberty, yet $pending still lists $key"
        } elseif {[llength $own] > 0} {
            lappend lines "$cell: [llength $own] rows, listed on $pending as $key"
        } else {
            lappend lines "$cell: equal"
        }
    }
    if {[llength $problems] > 0} {
        error "arcset: [join $problems {; }]"
    }
    return $lines
}
