package require Tcl 8.6
package require sha256
package require isotau::deck
package require isotau::corner

namespace eval ::isotau::inputs {
    namespace export check kit_netlist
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
    set text [read_text $netlist]
    set missing {}
    foreach cell $cells {
        if {![regexp -nocase -line "^\\.subckt\\s+[regsub -all {\W} $cell {\\&}](\\s|$)" $text]} {
            lappend missing $cell
        }
    }
    if {[llength $missing] > 0} {
        error "no subcircuit [join $missing {, no subcircuit }] in $netlist"
    }

    # STAMPS
    # The kit's files carry no useful time, so the netlist copies depend on a
    # stamp of the kit file's path and content.
    stamp [file join $build netlists kit.txt] \
        "$netlist\nsha256 [::sha2::sha256 -hex -filename $netlist]\n"
    set library [file join $build lib $corner isotau_hd_$corner.lib]
    if {[stamp [file join $build lib $corner cells.txt] [join $cells \n]\n]} {
        file delete -- $library
    }
    return
}

# Writes FILE only when its text differs, and says whether it did.
proc ::isotau::inputs::stamp {file text} {
    if {[file isfile $file] && [read_text $file] eq $text} {
        return 0
    }
    file mkdir [file dirname $file]
    set temporary $file.[pid].[clock microseconds]
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force -- $temporary $file
    return 1
}

proc ::isotau::inputs::read_text {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

package provide isotau::inputs 1.0
