package require Tcl 8.6
package require sha256
package require isotau::deck
package require isotau::corner
package require isotau::spice
package require isotau::runlock

namespace eval ::isotau::inputs {
    # The netlist copies are made again when the reader changes
    variable reader [file join [file dirname [file normalize [info script]]] spice.tcl]
    namespace export check kit_netlist publish library_cells
}

# KIT
proc ::isotau::inputs::kit_netlist {} {
    ::isotau::deck::kit libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice
}

# CHECKS
# Run by make before any rule, so that a wrong corner, kit or cell stops the
# build with its cause instead of a missing-rule message or a stale library.
proc ::isotau::inputs::check {build corner cells} {
    ::isotau::corner::load $corner
    set netlist [kit_netlist]
    if {![file isfile $netlist]} {
        error "kit SPICE not found: $netlist"
    }

    # Cell names are matched exactly, because every later step and signoff's
    # layout lookup take the name as it is given.
    set names [subcircuits [read_text $netlist]]
    set missing {}
    foreach cell $cells {
        if {[dict exists $names $cell]} {
            continue
        }
        set like [dict keys [dict filter $names script {name -} {string equal -nocase $name $cell}]]
        if {[llength $like] > 0} {
            lappend missing "$cell (names match exactly; the kit has [join $like {, }])"
        } else {
            lappend missing $cell
        }
    }
    if {[llength $missing] > 0} {
        error "no subcircuit [join $missing {, no subcircuit }] in $netlist"
    }

    # NETLISTS
    # Discovery's reader runs here on the netlist that discovery will read:
    # the copy in build/netlists while make keeps it, otherwise the kit's
    # subcircuit that make copies. A cut or garbled netlist then stops make
    # with its file and line before the generated makefiles are made.
    set kit_stamp [file join $build netlists kit.txt]
    set kit_text "$netlist\nsha256 [sum $netlist]\n"
    set kit_kept [expr {[file isfile $kit_stamp] && [read_text $kit_stamp] eq $kit_text}]
    foreach cell $cells {
        set copy [file join $build netlists $cell.spice]
        if {$kit_kept && [current $copy [list $kit_stamp $::isotau::inputs::reader]]} {
            devices $copy $cell
        } else {
            devices $netlist $cell
        }
    }

    # STAMPS
    # The kit's files carry no useful time, so the netlist copies depend on a
    # stamp of the kit file's path and content, and the arc files on one of
    # every file that the tt section reads.
    set model_text [model_sums]
    stamp $kit_stamp $kit_text
    stamp [file join $build arcs models.txt] $model_text
    set folder [file join $build lib $corner]
    ::isotau::runlock::with $folder {
        request $folder $corner $cells
    }
    return
}

# The cell as discovery reads it, refused where discovery refuses its devices:
# a model reached by no card, or one typed by its name alone.
proc ::isotau::inputs::devices {file cell} {
    set netlist [::isotau::spice::read $file $cell]
    set refused {}
    foreach device [dict get $netlist devices] {
        if {[dict get $device name] in [dict get $netlist guessed]} {
            lappend refused $device
        }
    }
    foreach other [dict get $netlist others] {
        if {[dict get $other kind] eq "x"} {
            lappend refused $other
        }
    }
    foreach element $refused {
        set name [dict get $element name]
        error "$file:[dict get $netlist lines $name]: [::isotau::spice::unresolved $name [dict get $element model]]"
    }
    return $netlist
}

# Files of the tt section with their SHA-256, as sha256sum prints them
proc ::isotau::inputs::model_sums {} {
    set text ""
    foreach file [::isotau::spice::model_files] {
        append text "[sum $file]  $file\n"
    }
    return $text
}

# SHA-256 of a file read whole, which takes a third of the time of -filename
proc ::isotau::inputs::sum {file} {
    set channel [open $file rb]
    set data [read $channel]
    close $channel
    ::sha2::sha256 -hex -- $data
}

# Subcircuit names of a SPICE text, as a dict keyed by name.
proc ::isotau::inputs::subcircuits {text} {
    set names {}
    foreach {whole name} [regexp -all -inline -line {^[ \t]*\.[sS][uU][bB][cC][kK][tT][ \t]+(\S+)} $text] {
        dict set names $name 1
    }
    return $names
}

# Whether FILE exists and no file of SOURCES is newer.
proc ::isotau::inputs::current {file sources} {
    if {![file isfile $file]} {
        return 0
    }
    set time [file mtime $file]
    foreach source $sources {
        if {![file exists $source] || [file mtime $source] > $time} {
            return 0
        }
    }
    return 1
}

# CELL SET
# cells.txt names the cells of the merged library and is written with it by
# the merge. request.txt names the set that make was last asked for and is a
# prerequisite of the library, so a new set merges again while the library of
# the last good run stays in place. The merge drops a request for another set,
# so a make that asked for it merges again.
proc ::isotau::inputs::request {folder corner cells} {
    set wanted [join $cells \n]\n
    set request [file join $folder request.txt]
    set library [file join $folder isotau_hd_$corner.lib]
    set cell_set [file join $folder cells.txt]
    if {[file exists $library]} {
        set held [library_cells $library]
        if {![file isfile $cell_set]} {
            report "$library has no cells.txt beside it; merged again"
            write $request $wanted
            return
        }
        set named [split [string trimright [read_text $cell_set] \n] \n]
        if {$held ne $named} {
            report "$library holds [describe $held] but cells.txt names [describe $named]; merged again"
            write $request $wanted
            return
        }
    }
    stamp $request $wanted
}

proc ::isotau::inputs::describe {cells} {
    if {[llength $cells] == 0} {
        return "no cell"
    }
    join $cells {, }
}

# Cells of a merged library in their order, read from its cell group lines.
proc ::isotau::inputs::library_cells {file} {
    set cells {}
    foreach {whole name} [regexp -all -inline -line {^[ \t]*cell[ \t]*\([ \t]*"?([^")]*?)"?[ \t]*\)} [read_text $file]] {
        lappend cells $name
    }
    return $cells
}

# LIBRARY
# WRITTEN, a merged library beside its final name, replaces the library and
# cells.txt together under the lock of the library folder.
proc ::isotau::inputs::publish {build corner written} {
    set cells [library_cells $written]
    if {[llength $cells] == 0} {
        error "merged library $written holds no cell"
    }
    set folder [file join $build lib $corner]
    ::isotau::runlock::with $folder {
        set text [join $cells \n]\n
        set cell_set [file join $folder cells.txt]
        set temporary $cell_set.[pid].[clock microseconds]
        write_exact $temporary $text
        file rename -force -- $written [file join $folder isotau_hd_$corner.lib]
        file rename -force -- $temporary $cell_set
        set request [file join $folder request.txt]
        if {[file isfile $request] && [read_text $request] ne $text} {
            file delete -- $request
        }
    }
    return $cells
}

# FILES
# Writes FILE only when its text differs, and says whether it did.
proc ::isotau::inputs::stamp {file text} {
    if {[file isfile $file] && [read_text $file] eq $text} {
        return 0
    }
    write $file $text
    return 1
}

proc ::isotau::inputs::write {file text} {
    file mkdir [file dirname $file]
    set temporary $file.[pid].[clock microseconds]
    write_exact $temporary $text
    file rename -force -- $temporary $file
}

proc ::isotau::inputs::write_exact {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

proc ::isotau::inputs::read_text {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::isotau::inputs::report {message} {
    puts stderr "isotau: $message"
}

package provide isotau::inputs 1.0
