package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require isotau::inputs

namespace eval inputs_test {
    variable cases [file join $::root tests cases]
    variable work [file join [temporaryDirectory] inputs]
    variable build [file join $work build]
    variable corner tt_025C_1v80
    variable cells {sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dlxtn_1}
    variable saved {}

    proc kit_file {kit} {
        file join $kit sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice
    }

    proc make_kit {kit} {
        variable cases
        file mkdir [file dirname [kit_file $kit]]
        file copy -force [file join $cases inputs_kit.spice] [kit_file $kit]
    }

    proc read_text {file} {
        set channel [open $file r]
        fconfigure $channel -translation binary
        set text [read $channel]
        close $channel
        return $text
    }

    proc write_text {file text} {
        set channel [open $file w]
        fconfigure $channel -translation binary
        puts -nonewline $channel $text
        close $channel
    }

    proc stamps {} {
        variable build
        variable corner
        list [file join $build netlists kit.txt] [file join $build lib $corner cells.txt]
    }

    proc library {} {
        variable build
        variable corner
        file join $build lib $corner isotau_hd_$corner.lib
    }

    # Moves a file an hour into the past and returns the new time, so that a
    # rewrite shows even within the file system's time resolution.
    proc age {file} {
        set time [expr {[clock seconds] - 3600}]
        file mtime $file $time
        return $time
    }

    # The tests point PDK_ROOT at their own kits and put the caller's value
    # back afterwards, set or unset as it was.
    proc begin {} {
        variable saved
        variable work
        variable build
        set saved [array get ::env PDK_ROOT]
        file delete -force $build
        set ::env(PDK_ROOT) [file join $work kit]
    }

    proc end {} {
        variable saved
        unset -nocomplain ::env(PDK_ROOT)
        array set ::env $saved
    }

    file delete -force $work
    make_kit [file join $work kit]
    make_kit [file join $work other]
}

# CORNER AND KIT
test inputs-1.0 {missing corner is named with its file} -setup inputs_test::begin -body {
    ::isotau::inputs::check $inputs_test::build nokit_025C_1v80 $inputs_test::cells
} -cleanup inputs_test::end -returnCodes error -match glob \
    -result {corner: no corner nokit_025C_1v80 (*corners/nokit_025C_1v80.tcl is missing)}

test inputs-1.1 {unset PDK_ROOT is named} -setup inputs_test::begin -body {
    unset ::env(PDK_ROOT)
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
} -cleanup inputs_test::end -returnCodes error \
    -result {PDK_ROOT is empty or unset; set it to the folder that holds sky130A}

test inputs-1.2 {empty PDK_ROOT is named} -setup inputs_test::begin -body {
    set ::env(PDK_ROOT) ""
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
} -cleanup inputs_test::end -returnCodes error \
    -result {PDK_ROOT is empty or unset; set it to the folder that holds sky130A}

test inputs-1.3 {PDK_ROOT without the kit SPICE fails naming the path} -setup inputs_test::begin -body {
    set ::env(PDK_ROOT) [file join $inputs_test::work empty]
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
} -cleanup inputs_test::end -returnCodes error -match glob \
    -result {kit SPICE not found: */empty/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice}

test inputs-1.4 {failed checks write no stamp} -setup inputs_test::begin -body {
    catch {::isotau::inputs::check $inputs_test::build nokit_025C_1v80 $inputs_test::cells}
    set ::env(PDK_ROOT) ""
    catch {::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells}
    file exists $inputs_test::build
} -cleanup inputs_test::end -result 0

# CELLS
test inputs-2.0 {missing cell is named} -setup inputs_test::begin -body {
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner \
        {sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dfxtp_9}
} -cleanup inputs_test::end -returnCodes error -match glob \
    -result {no subcircuit sky130_fd_sc_hd__dfxtp_9 in */kit/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice}

test inputs-2.1 {two missing cells are both named} -setup inputs_test::begin -body {
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner \
        {sky130_fd_sc_hd__dfxtp_9 sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dlxtn_9}
} -cleanup inputs_test::end -returnCodes error -match glob \
    -result {no subcircuit sky130_fd_sc_hd__dfxtp_9, no subcircuit sky130_fd_sc_hd__dlxtn_9 in */sky130_fd_sc_hd.spice}

test inputs-2.2 {a cell whose name starts a kit cell's name is missing} -setup inputs_test::begin -body {
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner {sky130_fd_sc_hd__dfxtp}
} -cleanup inputs_test::end -returnCodes error -match glob \
    -result {no subcircuit sky130_fd_sc_hd__dfxtp in *}

test inputs-2.3 {upper-case .SUBCKT card is found} -setup inputs_test::begin -body {
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner {sky130_fd_sc_hd__dfxtp_12}
} -cleanup inputs_test::end -result {}

test inputs-2.4 {missing cell keeps the stamps and the library of the old set} -setup {
    inputs_test::begin
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
    inputs_test::write_text [inputs_test::library] "library (isotau_hd_tt_025C_1v80) {}\n"
    set times [lmap file [list {*}[inputs_test::stamps] [inputs_test::library]] {inputs_test::age $file}]
} -body {
    catch {::isotau::inputs::check $inputs_test::build $inputs_test::corner {sky130_fd_sc_hd__dfxtp_9}}
    list [expr {[lmap file [list {*}[inputs_test::stamps] [inputs_test::library]] {file mtime $file}] eq $times}] \
        [inputs_test::read_text [lindex [inputs_test::stamps] 1]]
} -cleanup inputs_test::end -result [list 1 "sky130_fd_sc_hd__dfxtp_1\nsky130_fd_sc_hd__dlxtn_1\n"]

# STAMPS
test inputs-3.0 {good call writes the kit and cell stamps} -setup inputs_test::begin -body {
    set result [::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells]
    set netlist [inputs_test::kit_file $::env(PDK_ROOT)]
    set sum [lindex [exec sha256sum $netlist] 0]
    lassign [inputs_test::stamps] kit cells
    list $result [expr {[inputs_test::read_text $kit] eq "$netlist\nsha256 $sum\n"}] [inputs_test::read_text $cells]
} -cleanup inputs_test::end -result [list {} 1 "sky130_fd_sc_hd__dfxtp_1\nsky130_fd_sc_hd__dlxtn_1\n"]

test inputs-3.1 {second good call rewrites neither stamp} -setup {
    inputs_test::begin
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
    set times [lmap file [inputs_test::stamps] {inputs_test::age $file}]
} -body {
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
    expr {[lmap file [inputs_test::stamps] {file mtime $file}] eq $times}
} -cleanup inputs_test::end -result 1

test inputs-3.2 {one changed character of the kit rewrites kit.txt only} -setup {
    inputs_test::begin
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
    set times [lmap file [inputs_test::stamps] {inputs_test::age $file}]
    set before [inputs_test::read_text [lindex [inputs_test::stamps] 0]]
} -body {
    set netlist [inputs_test::kit_file $::env(PDK_ROOT)]
    set text [inputs_test::read_text $netlist]
    inputs_test::write_text $netlist [string map {stand-in Stand-in} $text]
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
    lassign $times kit_time cells_time
    lassign [inputs_test::stamps] kit cells
    list [expr {[file size $netlist] == [string length $text]}] \
        [expr {[file mtime $kit] != $kit_time}] [expr {[inputs_test::read_text $kit] ne $before}] \
        [expr {[file mtime $cells] == $cells_time}]
} -cleanup {
    inputs_test::make_kit [file join $inputs_test::work kit]
    inputs_test::end
} -result {1 1 1 1}

test inputs-3.3 {same kit content under another PDK_ROOT rewrites kit.txt} -setup {
    inputs_test::begin
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
    set time [inputs_test::age [lindex [inputs_test::stamps] 0]]
} -body {
    set ::env(PDK_ROOT) [file join $inputs_test::work other]
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
    set kit [lindex [inputs_test::stamps] 0]
    list [expr {[file mtime $kit] != $time}] \
        [expr {[lindex [split [inputs_test::read_text $kit] \n] 0] eq [inputs_test::kit_file $::env(PDK_ROOT)]}]
} -cleanup inputs_test::end -result {1 1}

test inputs-3.4 {changed cell set rewrites cells.txt and deletes the library} -setup {
    inputs_test::begin
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
    inputs_test::write_text [inputs_test::library] "library (isotau_hd_tt_025C_1v80) {}\n"
} -body {
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner {sky130_fd_sc_hd__dfxtp_1}
    list [file exists [inputs_test::library]] [inputs_test::read_text [lindex [inputs_test::stamps] 1]]
} -cleanup inputs_test::end -result [list 0 "sky130_fd_sc_hd__dfxtp_1\n"]

test inputs-3.5 {reordered cell set counts as a change} -setup {
    inputs_test::begin
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
    inputs_test::write_text [inputs_test::library] "library (isotau_hd_tt_025C_1v80) {}\n"
} -body {
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner [lreverse $inputs_test::cells]
    file exists [inputs_test::library]
} -cleanup inputs_test::end -result 0

test inputs-3.6 {unchanged cell set keeps the library} -setup {
    inputs_test::begin
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
    inputs_test::write_text [inputs_test::library] "library (isotau_hd_tt_025C_1v80) {}\n"
    set time [inputs_test::age [inputs_test::library]]
} -body {
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
    list [file exists [inputs_test::library]] [expr {[file mtime [inputs_test::library]] == $time}]
} -cleanup inputs_test::end -result {1 1}

# STAMP WRITER
test inputs-4.0 {new stamp is written with its folder} -setup inputs_test::begin -body {
    set file [file join $inputs_test::build deep folder stamp.txt]
    list [::isotau::inputs::stamp $file "one\n"] [inputs_test::read_text $file]
} -cleanup inputs_test::end -result [list 1 "one\n"]

test inputs-4.1 {same text leaves the stamp alone} -setup {
    inputs_test::begin
    set file [file join $inputs_test::build stamp.txt]
    ::isotau::inputs::stamp $file "one\n"
    set time [inputs_test::age $file]
} -body {
    list [::isotau::inputs::stamp $file "one\n"] [expr {[file mtime $file] == $time}]
} -cleanup inputs_test::end -result {0 1}

test inputs-4.2 {other text replaces the stamp and leaves no temporary file} -setup {
    inputs_test::begin
    set file [file join $inputs_test::build stamp.txt]
    ::isotau::inputs::stamp $file "one\n"
} -body {
    list [::isotau::inputs::stamp $file "two\n"] [inputs_test::read_text $file] \
        [lmap path [glob -directory $inputs_test::build *] {file tail $path}]
} -cleanup inputs_test::end -result [list 1 "two\n" stamp.txt]

test inputs-4.3 {text differing only in a trailing newline is a change} -setup {
    inputs_test::begin
    set file [file join $inputs_test::build stamp.txt]
    ::isotau::inputs::stamp $file "one\n"
} -body {
    list [::isotau::inputs::stamp $file one] [file size $file]
} -cleanup inputs_test::end -result {1 3}

file delete -force $inputs_test::work
cleanupTests
