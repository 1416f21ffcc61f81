package require Tcl 8.6
package require isotau::liberty
package require isotau::discover
package require isotau::spice
package provide isotau::arcset 1.0

namespace eval ::isotau::arcset {
    namespace export arc_file shipped discovered compare counts report pending_check kit pending_rows

    variable storage_types {ff latch ff_bank latch_bank statetable}
    variable compared_types {ff latch}
    variable functions {clocked_on clocked_on_also next_state enable enable_also data_in clear preset}
    variable variable_limit 12   ;# truth tables of up to 4096 rows
    variable kinds {missing extra timing_type group function not_compared stopped discovery_only liberty_only}
    variable one_side {stopped discovery_only liberty_only}
    variable classes {equal differing stopped discovery_only liberty_only}
    variable class_names {
        found "cells found" equal equal differing differing stopped stopped
        discovery_only "found only by discovery" liberty_only "missed by discovery"
        unclocked "loops without a clocked element"
        unheld "loops that never hold a value"
    }
    variable slowest 5           ;# cells named in the summary's timing line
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
        variable compared_types
        set item [lindex $found 0]
        set storage [dict create type [dict get $item name] \
            names [lmap name [dict get $item args] {::isotau::liberty::unquote [string trim $name]}]]
        if {[dict get $item name] in $compared_types} {
            set problem [RoleProblem [dict get $storage names]]
            if {$problem ne ""} {
                error "$where line [dict get $item line]: [dict get $item name] group $problem"
            }
        }
        foreach statement [dict get $item body] {
            if {[dict get $statement kind] ne "simple"} continue
            set name [dict get $statement name]
            if {[dict exists $storage $name]} {
                error "$where line [dict get $statement line]: [dict get $item name] has $name twice"
            }
            dict set storage $name [::isotau::liberty::unquote [dict get $statement value]]
        }
    }

    set gating ""
    if {[::isotau::liberty::has_attribute $group clock_gating_integrated_cell]} {
        if {[catch {::isotau::liberty::attribute $group clock_gating_integrated_cell} gating]} {
            error "$where: $gating"
        }
    }

    dict create cell $cell source $liberty arcs [lsort [dict keys $arcs]] group $storage clock_gating $gating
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

    # State variables are matched by position, which is their role in Liberty
    # (stored bit, then its complement), so their names never make a row.
    set roles {}
    foreach {side group} [list shipped $shipped discovered $discovered] {
        set names [expr {[dict exists $group names] ? [dict get $group names] : ""}]
        set problem [RoleProblem $names]
        if {$problem ne ""} {
            error "arcset: $cell $side $type group $problem"
        }
        lappend roles $names
    }

    # Attributes other than functions (clear_preset_var1 is L, H, N, T or X) are
    # compared as text, and one found on a single side is a row.
    set rows {}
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
        set witness [Differ $kit $own $roles "$cell $type $attribute"]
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

# Empty when NAMES are two distinct identifiers, else what is wrong with them
proc ::isotau::arcset::RoleProblem {names} {
    if {[catch {llength $names} count]} {
        return "has variables ($names), which are not a list"
    }
    set shown "([join $names {, }])"
    if {$count != 2} {
        return "has variables $shown, not a stored bit and its complement"
    }
    foreach name $names {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            return "has variables $shown, and '$name' is not a variable name"
        }
    }
    if {[lindex $names 0] eq [lindex $names 1]} {
        return "has variables $shown, one name for both the stored bit and its complement"
    }
    return ""
}

# {} when the two functions agree on every assignment of the union of their
# variables, else the first assignment on which they differ. ROLES holds the
# state variables of each side, stored bit first. Both sides read one stored
# bit, and each complement is its inverse, so IQN on one side equals !IQ on
# the other. The stored bit is named in an assignment by the shipped name, or
# by both names when they differ.
proc ::isotau::arcset::Differ {first second roles what} {
    package require isotau::measure
    variable variable_limit
    lassign $roles kit_state own_state
    set free {}
    set stateful 0
    foreach text [list $first $second] state [list $kit_state $own_state] {
        foreach name [Variables $text] {
            if {$name in $state} {
                set stateful 1
            } else {
                lappend free $name
            }
        }
    }
    set free [lsort -unique $free]
    set count [expr {[llength $free] + $stateful}]
    if {$count > $variable_limit} {
        error "arcset: $what: $count variables, more than the $variable_limit a truth table is built for"
    }
    set stored [lindex $kit_state 0]
    if {$stored ne [lindex $own_state 0]} {
        append stored /[lindex $own_state 0]
    }

    for {set row 0} {$row < (1 << $count)} {incr row} {
        set levels {}
        set bit [expr {$count - 1}]
        foreach name $free {
            dict set levels $name [expr {($row >> $bit) & 1}]
            incr bit -1
        }
        set bit [expr {$row & 1}]
        foreach {side text state} [list shipped $first $kit_state discovered $second $own_state] {
            set assignment $levels
            if {$stateful} {
                dict set assignment [lindex $state 0] $bit
                dict set assignment [lindex $state 1] [expr {1 - $bit}]
            }
            if {[catch {::isotau::measure::logic $text $assignment} value]} {
                error "arcset: $what, $side \"$text\": $value"
            }
            set $side $value
        }
        if {$shipped != $discovered} {
            if {$stateful} {
                dict set levels $stored $bit
            }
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

# Text of build/reports/arcset.txt. CELLS maps each compared cell to its
# counts, and NOTES are lines for the end.
proc ::isotau::arcset::report {rows cells run {notes {}}} {
    variable kinds
    variable one_side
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

    # A stopped cell or one found by one side only lacks a count
    dict for {cell figures} $cells {
        set excused 0
        foreach row [CellRows $rows $cell] {
            if {[dict get $row kind] in $one_side} {
                set excused 1
            }
        }
        foreach side {shipped discovered} {
            if {![dict exists $figures $side] && !$excused} {
                error "arcset: $cell has no counts of shipped and discovered arcs"
            }
            if {![dict exists $figures $side]} {
                dict set cells $cell $side -
            }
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
        lappend lines [format "%-*s  %3s shipped arcs  %3s discovered  %s" $width $cell \
            [dict get $figures shipped] [dict get $figures discovered] $verdict]
    }

    # ROWS
    if {[llength $rows] > 0} {
        lappend lines ""
        set width [tcl::mathfunc::max 12 {*}[lmap row $rows {string length [dict get $row kind]}]]
        foreach row $rows {
            lappend lines [format "%-*s  %s" $width [dict get $row kind] [dict get $row text]]
        }
    }
    if {[llength $notes] > 0} {
        lappend lines "" {*}$notes
    }
    return "[join $lines \n]\n"
}

# PENDING LIST
# A cell with rows must be listed on PENDING as isotau:arcset:CELL, and a
# listed cell must still have rows. With COMPLETE (the kit-wide run) a listed
# cell that is no longer compared at all is stale as well. Returns the lines
# to print.
proc ::isotau::arcset::pending_check {rows cells pending {complete 0}} {
    package require isotau::report
    set lines {}
    set problems {}
    foreach cell [dict keys $cells] {
        set key isotau:arcset:$cell
        set own [CellRows $rows $cell]
        set listed [::isotau::report::pending_listed $pending $key]
        set first [expr {[llength $own] > 0 ? [dict get [lindex $own 0] text] : ""}]
        set stopped [expr {[llength $own] > 0 && [dict get [lindex $own 0] kind] eq "stopped"}]
        if {[llength $own] > 0 && !$listed} {
            if {$stopped} {
                lappend problems "discovery of $cell stops and $pending has no row $key; $first"
            } else {
                lappend problems "$cell differs from the shipped Liberty and $pending has no row $key; first difference: $first"
            }
        } elseif {[llength $own] == 0 && $listed} {
            lappend problems "$cell now equals the shipped Liberty, yet $pending still lists $key"
        } elseif {[llength $own] > 0} {
            lappend lines "$cell: [llength $own] rows, listed on $pending as $key"
        } else {
            lappend lines "$cell: equal"
        }
    }
    if {$complete} {
        foreach cell [ListedCells $pending] {
            if {![dict exists $cells $cell]} {
                lappend problems "$cell is not among the cells compared (discovery finds no clocked loop in it and the shipped Liberty no storage group), yet $pending still lists isotau:arcset:$cell"
            }
        }
    }
    if {[llength $problems] > 0} {
        error "arcset: [join $problems {; }]"
    }
    return $lines
}

# Cells of the isotau:arcset:CELL rows of PENDING
proc ::isotau::arcset::ListedCells {pending} {
    if {![file readable $pending]} {
        error "cannot read the pending list $pending"
    }
    set channel [open $pending r]
    set text [read $channel]
    close $channel
    set cells {}
    foreach line [split $text \n] {
        if {[regexp {^isotau:arcset:(\S+)} $line -> cell] && $cell ni $cells} {
            lappend cells $cell
        }
    }
    return $cells
}

# Rows of signoff/pending for the cells of RESULT (from kit) that differ or
# stop, each with its first difference. Rows already on PENDING are left out
# when PENDING is given.
proc ::isotau::arcset::pending_rows {result {pending ""}} {
    set listed {}
    if {$pending ne ""} {
        set listed [ListedCells $pending]
    }
    set lines {}
    dict for {cell figures} [dict get $result cells] {
        set own [CellRows [dict get $result rows] $cell]
        if {[llength $own] == 0 || $cell in $listed} {
            continue
        }
        set text [dict get [lindex $own 0] text]
        if {[string first "$cell: " $text] == 0} {
            set text [string range $text [string length "$cell: "] end]
        }
        if {[llength $own] > 1} {
            append text " (first of [llength $own] rows)"
        }
        lappend lines [format "%-42s %s" isotau:arcset:$cell $text]
    }
    return $lines
}

# KIT
# Every subcircuit of SPICE in which discovery finds a clocked storage loop,
# and every cell that LIBERTY calls sequential, compared as above. Discovery
# sees the netlist only. Returns the rows, the cells (each with its class,
# arc counts and time), the counts by class, the cells with a loop but no
# clocked element, the times slowest first, the report and the summary.
proc ::isotau::arcset::kit {run spice liberty} {
    variable classes
    set started [clock microseconds]
    set marked [ShippedCells $liberty]
    set reading [expr {[clock microseconds] - $started}]
    set subcircuits [Subcircuits $spice]
    set channel [open $spice r]
    set lines [split [read $channel] \n]
    close $channel

    # DISCOVERY
    set found {}
    set unclocked {}
    set unheld {}
    set bare {}
    set spent 0.0
    set scratch ""
    set channel [file tempfile scratch isotau_arcset.spice]
    try {
        dict for {cell span} $subcircuits {
            lassign $span first last
            set begin [clock microseconds]
            set entry [Discover $channel $scratch $spice [lrange $lines $first-1 $last-1] $cell $first]
            dict set entry seconds [expr {([clock microseconds] - $begin) * 1e-6}]
            set spent [expr {$spent + [dict get $entry seconds]}]
            switch -- [dict get $entry class] {
                bare {
                    lappend bare $cell
                }
                none {}
                unclocked {
                    dict set unclocked $cell [dict get $entry loops]
                }
                unheld {
                    dict set unheld $cell [dict get $entry loops]
                }
                default {
                    dict set found $cell $entry
                }
            }
        }
    } finally {
        close $channel
        file delete -- $scratch
    }

    # CLASSES
    set names [lsort -unique [concat [dict keys $found] [dict keys [dict filter $marked value 1]]]]
    set rows {}
    set cells {}
    foreach cell $names {
        set entry {}
        set figures {}
        if {[dict exists $found $cell]} {
            set entry [dict get $found $cell]
            dict set figures seconds [dict get $entry seconds]
        }

        # shipped side, parsed for the cells whose text holds a group
        set group none
        if {[dict exists $marked $cell] && [dict get $marked $cell]} {
            set begin [clock microseconds]
            set shipped [shipped $liberty $cell]
            incr reading [expr {[clock microseconds] - $begin}]
            set group [dict get $shipped group type]
            if {$group eq "none" && [dict get $shipped clock_gating] ne ""} {
                set group clock_gating_integrated_cell
            }
            dict set figures shipped [llength [dict get $shipped arcs]]
        }
        if {$group eq "none" && $entry eq ""} {
            continue
        }
        set other [expr {[dict exists $marked $cell] ? "a cell without a storage group" : "no cell"}]

        if {$entry eq ""} {
            set own [list [Row $cell liberty_only "" "" $group "" \
                "the shipped Liberty has a storage group ($group), [Unseen $cell $subcircuits $bare $unclocked $unheld $spice]"]]
        } elseif {[dict get $entry class] eq "stopped"} {
            set note [expr {$group eq "none" ? " (the shipped Liberty has $other)" : ""}]
            set own [list [Row $cell stopped "" "" $group "" "discovery stops$note: [dict get $entry error]"]]
        } else {
            set arcs [dict get $entry arcs]
            set shape [discovered $arcs]
            dict set figures discovered [llength [dict get $shape arcs]]
            if {$group eq "none"} {
                set own [list [Row $cell discovery_only "" "" "" [dict get $arcs kind] \
                    "discovery finds a [dict get $arcs kind] on [dict get $arcs clock pin] with [llength [dict get $shape arcs]] arcs, the shipped Liberty has $other"]]
            } else {
                set own [compare $cell $shape $shipped]
            }
        }
        lappend rows {*}$own
        dict set figures class [Class $own]
        dict set cells $cell $figures
    }
    if {[dict size $cells] == 0} {
        error "arcset: neither $spice nor $liberty holds a sequential cell"
    }

    # COUNTS AND TIMES
    set counts [dict create scanned [dict size $subcircuits] found [dict size $cells]]
    foreach class $classes {
        dict set counts $class 0
    }
    set times {}
    dict for {cell figures} $cells {
        dict incr counts [dict get $figures class]
        if {[dict exists $figures seconds]} {
            lappend times [list $cell [dict get $figures seconds]]
        }
    }
    dict set counts unclocked [dict size $unclocked]
    dict set counts unheld [dict size $unheld]

    set result [dict create run $run spice $spice liberty $liberty rows $rows cells $cells \
        counts $counts unclocked $unclocked unheld $unheld times [Slowest $times] \
        seconds [expr {([clock microseconds] - $started) * 1e-6}] discovery_seconds $spent \
        liberty_seconds [expr {$reading * 1e-6}]]
    dict set result report [report $rows $cells \
        "$run, kit [file tail $spice], shipped [file tail $liberty]" [KitNotes $result]]
    dict set result summary [summary $result]
    return $result
}

# Pairs of cell and seconds, slowest first
proc ::isotau::arcset::Slowest {times} {
    lsort -real -decreasing -index 1 $times
}

proc ::isotau::arcset::Class {rows} {
    variable one_side
    if {[llength $rows] == 0} {
        return equal
    }
    set kind [dict get [lindex $rows 0] kind]
    if {$kind in $one_side} {
        return $kind
    }
    return differing
}

# Why discovery did not see CELL as sequential
proc ::isotau::arcset::Unseen {cell subcircuits bare unclocked unheld spice} {
    if {[dict exists $unclocked $cell]} {
        set loops [lmap nodes [dict get $unclocked $cell] {join $nodes {, }}]
        return "discovery finds only a loop without a clocked element (through [join $loops {; }])"
    }
    if {[dict exists $unheld $cell]} {
        set loops [lmap nodes [dict get $unheld $cell] {join $nodes {, }}]
        return "discovery finds only a loop that never holds a value (through [join $loops {; }])"
    }
    if {$cell in $bare} {
        return "its subcircuit has no transistors"
    }
    if {[dict exists $subcircuits $cell]} {
        return "discovery finds no storage loop"
    }
    return "[file tail $spice] has no subcircuit $cell"
}

# Class and arcs or error of one subcircuit, read from a scratch copy that
# holds its LINES at their own line numbers, so that the netlist and every
# message name the kit file and line. spice::read parses the whole file for
# each cell, which over the 437 subcircuits of the kit costs more than the
# discovery itself.
proc ::isotau::arcset::Discover {channel scratch spice lines cell first} {
    chan truncate $channel 0
    seek $channel 0
    puts -nonewline $channel [string repeat \n [expr {$first - 1}]]
    puts $channel [join $lines \n]
    flush $channel

    if {[catch {::isotau::spice::read $scratch $cell} netlist]} {
        set message [string map [list $scratch $spice] $netlist]
        if {[string match "*: subcircuit $cell has no transistors" $message]} {
            return [dict create class bare]
        }
        return [Stopped $spice $message]
    }
    dict set netlist file $spice

    if {[catch {::isotau::discover::loop_class $netlist} scan]} {
        return [Stopped $spice $scan]
    }
    if {[dict get $scan class] ne "clocked"} {
        return $scan
    }
    # A loop whose node never holds a value stores nothing (full adders and
    # three-input xor cells gate a node through its own loop), so the cell is
    # not sequential by discovery's own finding.
    if {[catch {::isotau::discover::cell $netlist} arcs]} {
        if {[regexp {storage loop of \S+ through (.+) never holds a value$} $arcs -> nodes]} {
            return [dict create class unheld loops [list [split [string map {", " ,} $nodes] ,]]]
        }
        return [Stopped $spice $arcs]
    }
    dict create class clocked arcs $arcs
}

proc ::isotau::arcset::Stopped {spice message} {
    set message [string map [list $spice [file tail $spice]] $message]
    dict create class stopped error [regsub -all {\s+} [string trim $message] " "]
}

# First and last line of every subcircuit of SPICE by name, in file order
proc ::isotau::arcset::Subcircuits {spice} {
    if {![file readable $spice]} {
        error "arcset: cannot read the kit SPICE $spice"
    }
    set found {}
    set inside ""
    foreach card [::isotau::spice::cards $spice] {
        lassign $card number text
        set words [::isotau::spice::words $text]
        switch -- [string tolower [lindex $words 0]] {
            .subckt {
                if {$inside ne ""} {
                    error "arcset: $spice:$number: .subckt begins inside [lindex $inside 0], which has no .ends"
                }
                if {[llength $words] < 2} {
                    error "arcset: $spice:$number: .subckt without a name"
                }
                set inside [list [lindex $words 1] $number]
            }
            .ends {
                if {$inside eq ""} {
                    error "arcset: $spice:$number: .ends without .subckt"
                }
                lassign $inside name first
                if {[dict exists $found $name]} {
                    error "arcset: $spice:$first: subcircuit $name appears twice"
                }
                dict set found $name [list $first $number]
                set inside ""
            }
        }
    }
    if {$inside ne ""} {
        error "arcset: $spice:[lindex $inside 1]: .subckt [lindex $inside 0] has no .ends"
    }
    if {[dict size $found] == 0} {
        error "arcset: $spice holds no subcircuit"
    }
    return $found
}

# Every cell of LIBERTY, 1 where its text holds a storage group or the
# clock_gating_integrated_cell attribute. The cells so marked are parsed
# later, and a mark that the parse does not confirm counts for nothing.
proc ::isotau::arcset::ShippedCells {liberty} {
    if {[catch {::isotau::liberty::Slurp $liberty} text]} {
        error "arcset: cannot read the shipped Liberty $liberty"
    }
    set starts [regexp -all -indices -inline {(?:^|\n)[ \t]*cell[ \t]*\([ \t]*"?([^")\n]*)"?[ \t]*\)} $text]
    if {[llength $starts] == 0} {
        error "arcset: $liberty has no cell"
    }
    set cells {}
    set count [expr {[llength $starts] / 2}]
    for {set k 0} {$k < $count} {incr k} {
        set name [string trim [string range $text {*}[lindex $starts [expr {2 * $k + 1}]]]]
        set begin [lindex $starts [expr {2 * $k}] 1]
        set end [expr {$k + 1 < $count ? [lindex $starts [expr {2 * $k + 2}] 0] : [string length $text]}]
        if {[dict exists $cells $name]} {
            error "arcset: $liberty has cell $name twice"
        }
        set body [string range $text $begin $end]
        dict set cells $name [regexp {(?:^|[\s;{}])(?:ff|latch|ff_bank|latch_bank|statetable)\s*\(|clock_gating_integrated_cell\s*:} $body]
    }
    return $cells
}

# Last lines of the report: counts, loops without a clocked element, times
proc ::isotau::arcset::KitNotes {result} {
    variable class_names
    set counts [dict get $result counts]
    set parts {}
    foreach key {found equal differing stopped discovery_only liberty_only unclocked unheld} {
        lappend parts "[dict get $counts $key] [dict get $class_names $key]"
    }
    set lines [list "[dict get $counts scanned] subcircuits scanned: [join $parts {, }]"]
    dict for {cell loops} [dict get $result unclocked] {
        lappend lines "loop without a clocked element, not compared: $cell through [join [lmap nodes $loops {join $nodes {, }}] {; }]"
    }
    dict for {cell loops} [dict get $result unheld] {
        lappend lines "loop that never holds a value, not compared: $cell through [join [lmap nodes $loops {join $nodes {, }}] {; }]"
    }
    set times [dict get $result times]
    if {[llength $times] > 0} {
        lappend lines [format "whole kit %.1f s, subcircuits %.1f s, shipped Liberty %.1f s, slowest cell %s %.3f s" \
            [dict get $result seconds] [dict get $result discovery_seconds] [dict get $result liberty_seconds] \
            {*}[lindex $times 0]]
    }
    return $lines
}

# Markdown text of reports/arcset.md
proc ::isotau::arcset::summary {result} {
    variable class_names
    variable slowest
    set counts [dict get $result counts]
    set spice [file tail [dict get $result spice]]
    set liberty [file tail [dict get $result liberty]]
    set lines [list "Generated by `::isotau::arcset::kit` (lib/arcset.tcl) from [dict get $result run]; do not edit." "" \
        "# Arc sets of the kit against the shipped Liberty" "" \
        "We run discovery on every subcircuit of $spice in which it finds a storage loop broken by a clocked element, and on every cell that $liberty calls sequential (an ff, latch, statetable or clock_gating_integrated_cell group). Discovery reads the netlist only. Each arc set is compared with the shipped cell by pin, related pin and timing_type, and the ff or latch group by function, with its state variables matched by position (stored bit, then its complement) and not by name. The group inside a scan cell's test_cell is not compared. Every row is in build/reports/arcset.txt, and every cell of the second table must stand on signoff/pending as `isotau:arcset:CELL`." "" \
        "| class | cells |" "|---|---|" "| subcircuits scanned | [dict get $counts scanned] |"]
    foreach key {found equal differing stopped discovery_only liberty_only unclocked unheld} {
        lappend lines "| [dict get $class_names $key] | [dict get $counts $key] |"
    }
    if {[dict size [dict get $result unclocked]] > 0} {
        lappend lines "" "Cells with a loop but no clocked element are not compared: [join [dict keys [dict get $result unclocked]] {, }]."
    }
    if {[dict size [dict get $result unheld]] > 0} {
        lappend lines "" "Cells whose only loop never holds a value are not compared: [join [dict keys [dict get $result unheld]] {, }]."
    }

    # CELLS WITH ROWS
    set table {}
    dict for {cell figures} [dict get $result cells] {
        set own [CellRows [dict get $result rows] $cell]
        if {[llength $own] == 0} {
            continue
        }
        set text [dict get [lindex $own 0] text]
        if {[string first "$cell: " $text] == 0} {
            set text [string range $text [string length "$cell: "] end]
        }
        lappend table "| $cell | [dict get $class_names [dict get $figures class]] | [llength $own] | [string map {| \\|} $text] |"
    }
    lappend lines "" "## Cells that differ or stop" ""
    if {[llength $table] == 0} {
        lappend lines "Every cell found is equal to the shipped cell."
    } else {
        lappend lines "| cell | class | rows | first difference |" "|---|---|---|---|" {*}$table
    }

    # TIMES
    set times [dict get $result times]
    set named [lmap pair [lrange $times 0 $slowest-1] {format "%s (%.3f s)" {*}$pair}]
    lappend lines "" "## Discovery time" "" \
        [format "The whole kit took %.1f s. The %d subcircuits took %.1f s to read, scan for loops and discover, and the shipped Liberty %.1f s to read. The slowest cells were %s." \
            [dict get $result seconds] [dict get $counts scanned] [dict get $result discovery_seconds] \
            [dict get $result liberty_seconds] [join $named {, }]]
    return "[join $lines \n]\n"
}
