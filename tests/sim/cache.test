package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
if {[lsearch $auto_path [file join $root lib]] < 0} {
    lappend auto_path [file join $root lib]
}
package require isotau::ngspice

# MOVED CHECKOUT
# The sensitise deck of dfxtp_1 comes from `make sensitise`. It names the
# extracted view by the checkout's absolute path, so the same deck in a copy of
# the checkout at another path must give the same key, and a changed view in
# the copy must not.
namespace eval cache_check {
    variable cell sky130_fd_sc_hd__dfxtp_1
    variable folder [file join $::root build runs tt_025C_1v80 $cell sensitise]
    variable view [file join $::root build extracted $cell.spice]
    variable moved [file join [::tcltest::temporaryDirectory] moved_checkout]

    proc read_file {path} {
        set channel [open $path rb]
        set data [read $channel]
        close $channel
        return $data
    }

    proc write_file {path data} {
        file mkdir [file dirname $path]
        set channel [open $path wb]
        puts -nonewline $channel $data
        close $channel
    }

    # Copies the deck, its .spiceinit and the view into the moved checkout.
    proc move {} {
        variable folder
        variable view
        variable moved
        foreach file [list [file join $folder deck.sp] $view] {
            if {![file isfile $file]} {
                error "no $file; run make sensitise"
            }
        }
        file delete -force $moved
        set target [file join $moved [string range $folder [string length $::root/] end]]
        write_file [file join $target deck.sp] \
            [string map [list $::root/ $moved/] [read_file [file join $folder deck.sp]]]
        write_file [file join $target .spiceinit] [read_file [file join $folder .spiceinit]]
        write_file [file join $moved [string range $view [string length $::root/] end]] [read_file $view]
        return [file join $target deck.sp]
    }
}

test cache-moved-1 {the flow's deck names the checkout's path} -body {
    expr {[string first $::root/build/extracted/ [cache_check::read_file [file join $cache_check::folder deck.sp]]] >= 0}
} -result 1

test cache-moved-2 {a copy of the checkout at another path gives the same key} -body {
    set deck [cache_check::move]
    expr {[::isotau::ngspice::key [file join $cache_check::folder deck.sp] $::root]
        eq [::isotau::ngspice::key $deck $cache_check::moved]}
} -result 1

test cache-moved-3 {one changed digit of the copied view gives another key} -body {
    set deck [cache_check::move]
    set copy [file join $cache_check::moved build extracted $cache_check::cell.spice]
    set data [cache_check::read_file $copy]
    regexp -indices {w=0\.(\d)} $data -> digit
    set at [lindex $digit 0]
    set old [string index $data $at]
    cache_check::write_file $copy [string replace $data $at $at [expr {($old + 1) % 10}]]
    expr {[::isotau::ngspice::key [file join $cache_check::folder deck.sp] $::root]
        ne [::isotau::ngspice::key $deck $cache_check::moved]}
} -result 1

file delete -force $cache_check::moved
cleanupTests
