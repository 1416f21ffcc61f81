package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require isotau::inputs
package require isotau::spice

namespace eval inputs_test {
    variable cases [file join $::root tests cases]
    variable work [file join [temporaryDirectory] inputs]
    variable build [file join $work build]
    variable corner tt_025C_1v80
    variable cells {sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dlxtn_1}
    variable saved {}
    # a copy of the made-up model library, read in place of the kit's
    variable models [file join $work models]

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
        list [file join $build netlists kit.txt] [file join $build lib $corner request.txt] \
            [file join $build arcs models.txt]
    }

    # Files of the tt section of the model library at FOLDER, in the order
    # the reader follows them
    proc model_files {folder} {
        lmap name {models.lib.spice fets/wrappers.spice cards/pmos.spice fets/passive.spice} {
            file join $folder $name
        }
    }

    proc use_models {folder} {
        variable cases
        file delete -force $folder
        file copy [file join $cases nokit_models] $folder
        set ::isotau::spice::model_file [file join $folder models.lib.spice]
    }

    proc library {} {
        variable build
        variable corner
        file join $build lib $corner isotau_hd_$corner.lib
    }

    proc cell_set {} {
        variable build
        variable corner
        file join $build lib $corner cells.txt
    }

    # A merged library of CELLS with its cells.txt, as the merge leaves them
    proc library_text {cells} {
        set text "library (\"isotau_hd_tt_025C_1v80\") {\n    delay_model : \"table_lookup\";\n"
        foreach cell $cells {
            append text "    cell (\"$cell\") {\n        area : 1.0;\n    }\n"
        }
        append text "}\n"
    }

    proc merged {cells} {
        file mkdir [file dirname [library]]
        write_text [library] [library_text $cells]
        write_text [cell_set] [join $cells \n]\n
    }

    proc snapshot {files} {
        lmap file $files {list [file mtime $file] [read_text $file]}
    }

    # A copy of the kit's subcircuit of CELL in build/netlists, as make writes it
    proc make_copy {cell} {
        variable build
        set copy [file join $build netlists $cell.spice]
        write_text $copy [::isotau::spice::text [kit_file $::env(PDK_ROOT)] $cell]
        return $copy
    }

    # Keeps the first LINES lines of FILE
    proc cut {file lines} {
        write_text $file [join [lrange [split [read_text $file] \n] 0 [expr {$lines - 1}]] \n]\n
    }

    # Lock text of a live holder on this host (pid 1 always runs)
    proc hold {folder} {
        file mkdir $folder
        write_text [file join $folder lock] \
            "pid 1\nhost [info hostname]\nsince 2020-01-01T00:00:00Z\ncommand tclsh bin/isotau merge tt_025C_1v80\n"
    }

    # STDERR CAPTURE
    variable captured ""
    proc capture_transform {command channel args} {
        variable captured
        switch -- $command {
            initialize { return {initialize finalize write} }
            write {
                append captured [lindex $args 0]
                return ""
            }
            finalize { return }
        }
    }
    proc capture {script} {
        variable captured ""
        chan push stderr [namespace code capture_transform]
        try {
            uplevel 1 $script
        } finally {
            chan pop stderr
        }
        return $captured
    }

    # Moves a file an hour into the past and returns the new time, so that a
    # rewrite shows even within the file system's time resolution.
    proc age {file} {
        set time [expr {[clock seconds] - 3600}]
        file mtime $file $time
        return $time
    }

    # The tests point PDK_ROOT at their own kits and the reader at a copy of
    # nokit_models, and put the caller's settings back afterwards, PDK_ROOT
    # set or unset as it was.
    proc begin {} {
        variable saved
        variable work
        variable build
        variable models
        set saved [array get ::env PDK_ROOT]
        file delete -force $build
        set ::env(PDK_ROOT) [file join $work kit]
        use_models $models
    }

    proc end {} {
        variable saved
        set ::isotau::spice::model_file ""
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

test inputs-2.4 {missing cell keeps the stamps, the library and its cells.txt} -setup {
    inputs_test::begin
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
    inputs_test::merged $inputs_test::cells
    set files [list {*}[inputs_test::stamps] [inputs_test::library] [inputs_test::cell_set]]
    foreach file $files {inputs_test::age $file}
    set before [inputs_test::snapshot $files]
} -body {
    catch {::isotau::inputs::check $inputs_test::build $inputs_test::corner {sky130_fd_sc_hd__dfxtp_9}}
    expr {[inputs_test::snapshot $files] eq $before}
} -cleanup inputs_test::end -result 1

test inputs-2.5 {a kit name in another case is missing, and the kit's spelling is named} -setup inputs_test::begin -body {
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner {sky130_fd_sc_hd__DFXTP_1}
} -cleanup inputs_test::end -returnCodes error -match glob \
    -result {no subcircuit sky130_fd_sc_hd__DFXTP_1 (names match exactly; the kit has sky130_fd_sc_hd__dfxtp_1) in */sky130_fd_sc_hd.spice}

test inputs-2.6 {the name under an upper-case card is matched exactly too} -setup inputs_test::begin -body {
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner {sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__DFXTP_12}
} -cleanup inputs_test::end -returnCodes error -match glob \
    -result {no subcircuit sky130_fd_sc_hd__DFXTP_12 (names match exactly; the kit has sky130_fd_sc_hd__dfxtp_12) in *}

test inputs-2.7 {a name in another case writes no stamp and keeps the library} -setup {
    inputs_test::begin
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
    inputs_test::merged $inputs_test::cells
    set files [list {*}[inputs_test::stamps] [inputs_test::library] [inputs_test::cell_set]]
    foreach file $files {inputs_test::age $file}
    set before [inputs_test::snapshot $files]
} -body {
    catch {::isotau::inputs::check $inputs_test::build $inputs_test::corner {sky130_fd_sc_hd__DFXTP_1}}
    list [expr {[inputs_test::snapshot $files] eq $before}] \
        [file exists [file join $inputs_test::build netlists sky130_fd_sc_hd__DFXTP_1.spice]]
} -cleanup inputs_test::end -result {1 0}

# STAMPS
test inputs-3.0 {good call writes the kit stamp and the request} -setup inputs_test::begin -body {
    set result [::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells]
    set netlist [inputs_test::kit_file $::env(PDK_ROOT)]
    set sum [lindex [exec sha256sum $netlist] 0]
    lassign [inputs_test::stamps] kit request models
    list $result [expr {[inputs_test::read_text $kit] eq "$netlist\nsha256 $sum\n"}] [inputs_test::read_text $request] \
        [file exists [inputs_test::cell_set]] [file exists [inputs_test::library]] \
        [file exists [file join [file dirname $request] lock]] \
        [expr {[inputs_test::read_text $models] eq "[exec sha256sum {*}[inputs_test::model_files $inputs_test::models]]\n"}]
} -cleanup inputs_test::end -result [list {} 1 "sky130_fd_sc_hd__dfxtp_1\nsky130_fd_sc_hd__dlxtn_1\n" 0 0 0 1]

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
    lassign $times kit_time request_time models_time
    lassign [inputs_test::stamps] kit request models
    list [expr {[file size $netlist] == [string length $text]}] \
        [expr {[file mtime $kit] != $kit_time}] [expr {[inputs_test::read_text $kit] ne $before}] \
        [expr {[file mtime $request] == $request_time}] [expr {[file mtime $models] == $models_time}]
} -cleanup {
    inputs_test::make_kit [file join $inputs_test::work kit]
    inputs_test::end
} -result {1 1 1 1 1}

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

test inputs-3.4 {changed cell set rewrites the request and keeps the library and its cells.txt} -setup {
    inputs_test::begin
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
    inputs_test::merged $inputs_test::cells
    set kept [list [inputs_test::library] [inputs_test::cell_set]]
    foreach file $kept {inputs_test::age $file}
    set before [inputs_test::snapshot $kept]
} -body {
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner {sky130_fd_sc_hd__dfxtp_1}
    list [expr {[inputs_test::snapshot $kept] eq $before}] [inputs_test::read_text [lindex [inputs_test::stamps] 1]]
} -cleanup inputs_test::end -result [list 1 "sky130_fd_sc_hd__dfxtp_1\n"]

test inputs-3.5 {reordered cell set counts as a change} -setup {
    inputs_test::begin
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
    inputs_test::merged $inputs_test::cells
    set time [inputs_test::age [lindex [inputs_test::stamps] 1]]
} -body {
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner [lreverse $inputs_test::cells]
    set request [lindex [inputs_test::stamps] 1]
    list [file exists [inputs_test::library]] [expr {[file mtime $request] != $time}] [inputs_test::read_text $request]
} -cleanup inputs_test::end -result [list 1 1 "sky130_fd_sc_hd__dlxtn_1\nsky130_fd_sc_hd__dfxtp_1\n"]

test inputs-3.6 {unchanged cell set keeps the library and the request} -setup {
    inputs_test::begin
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
    inputs_test::merged $inputs_test::cells
    set files [list [inputs_test::library] [lindex [inputs_test::stamps] 1]]
    set times [lmap file $files {inputs_test::age $file}]
} -body {
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
    expr {[lmap file $files {file mtime $file}] eq $times}
} -cleanup inputs_test::end -result 1

test inputs-3.7 {a library whose cells differ from its cells.txt is reported and its request written anew} -setup {
    inputs_test::begin
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
    inputs_test::merged $inputs_test::cells
    inputs_test::write_text [inputs_test::library] [inputs_test::library_text {sky130_fd_sc_hd__dfxtp_1}]
    set time [inputs_test::age [lindex [inputs_test::stamps] 1]]
} -body {
    set report [inputs_test::capture {
        ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
    }]
    list [expr {[file mtime [lindex [inputs_test::stamps] 1]] != $time}] [file exists [inputs_test::library]] \
        [string match "*isotau_hd_tt_025C_1v80.lib holds sky130_fd_sc_hd__dfxtp_1 but cells.txt names\
            sky130_fd_sc_hd__dfxtp_1, sky130_fd_sc_hd__dlxtn_1; merged again\n" $report]
} -cleanup inputs_test::end -result {1 1 1}

test inputs-3.8 {the same mismatch the other way round is reported too} -setup {
    inputs_test::begin
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
    inputs_test::merged {sky130_fd_sc_hd__dfxtp_1}
    inputs_test::write_text [inputs_test::library] [inputs_test::library_text $inputs_test::cells]
    set time [inputs_test::age [lindex [inputs_test::stamps] 1]]
} -body {
    set report [inputs_test::capture {
        ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
    }]
    list [expr {[file mtime [lindex [inputs_test::stamps] 1]] != $time}] \
        [string match "*holds sky130_fd_sc_hd__dfxtp_1, sky130_fd_sc_hd__dlxtn_1 but cells.txt names sky130_fd_sc_hd__dfxtp_1;*" $report]
} -cleanup inputs_test::end -result {1 1}

test inputs-3.9 {a library without cells.txt is reported and its request written anew} -setup {
    inputs_test::begin
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
    inputs_test::write_text [inputs_test::library] [inputs_test::library_text $inputs_test::cells]
    set time [inputs_test::age [lindex [inputs_test::stamps] 1]]
} -body {
    set report [inputs_test::capture {
        ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
    }]
    list [expr {[file mtime [lindex [inputs_test::stamps] 1]] != $time}] [string match "*has no cells.txt beside it*" $report]
} -cleanup inputs_test::end -result {1 1}

test inputs-3.10 {a library folder held by a live process stops the check, naming the holder} -setup {
    inputs_test::begin
    inputs_test::hold [file dirname [inputs_test::library]]
} -body {
    list [catch {::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells} message] \
        [string match "*held by pid 1 (tclsh bin/isotau merge tt_025C_1v80)*" $message] \
        [file exists [lindex [inputs_test::stamps] 1]]
} -cleanup inputs_test::end -result {1 1 0}

# NETLISTS
test inputs-5.0 {a kit subcircuit cut before its .ends stops the check with the kit file and line} -setup {
    inputs_test::begin
    inputs_test::cut [inputs_test::kit_file $::env(PDK_ROOT)] 10
} -body {
    list [catch {::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells} message] \
        [string match "*/kit/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice:9: .subckt sky130_fd_sc_hd__dlxtn_1 has no .ends" $message] \
        [file exists $inputs_test::build]
} -cleanup {
    inputs_test::make_kit [file join $inputs_test::work kit]
    inputs_test::end
} -result {1 1 0}

test inputs-5.1 {a kit cut after the cells asked for passes} -setup {
    inputs_test::begin
    inputs_test::cut [inputs_test::kit_file $::env(PDK_ROOT)] 12
} -body {
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner {sky130_fd_sc_hd__dfxtp_1}
} -cleanup {
    inputs_test::make_kit [file join $inputs_test::work kit]
    inputs_test::end
} -result {}

test inputs-5.2 {a cut copy that make keeps stops the check with the copy's file and line} -setup {
    inputs_test::begin
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
    inputs_test::age [lindex [inputs_test::stamps] 0]
    set copy [inputs_test::make_copy sky130_fd_sc_hd__dfxtp_1]
    inputs_test::cut $copy 1
} -body {
    list [catch {::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells} message] \
        [string match "*/build/netlists/sky130_fd_sc_hd__dfxtp_1.spice:1: .subckt sky130_fd_sc_hd__dfxtp_1 has no .ends" $message]
} -cleanup inputs_test::end -result {1 1}

test inputs-5.3 {a cut copy older than the kit stamp is made again, so the kit is read and passes} -setup {
    inputs_test::begin
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
    set copy [inputs_test::make_copy sky130_fd_sc_hd__dfxtp_1]
    inputs_test::cut $copy 1
    file mtime $copy [expr {[file mtime [lindex [inputs_test::stamps] 0]] - 10}]
} -body {
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
} -cleanup inputs_test::end -result {}

test inputs-5.4 {a cut copy beside a changed kit is made again, so the kit is read and passes} -setup {
    inputs_test::begin
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
    inputs_test::age [lindex [inputs_test::stamps] 0]
    set copy [inputs_test::make_copy sky130_fd_sc_hd__dfxtp_1]
    inputs_test::cut $copy 1
} -body {
    set ::env(PDK_ROOT) [file join $inputs_test::work other]
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
} -cleanup inputs_test::end -result {}

test inputs-5.5 {a whole copy that make keeps passes} -setup {
    inputs_test::begin
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
    inputs_test::age [lindex [inputs_test::stamps] 0]
    inputs_test::make_copy sky130_fd_sc_hd__dfxtp_1
} -body {
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
} -cleanup inputs_test::end -result {}

# DEVICES
# Discovery's reader reads each netlist in full, and the check refuses what
# discovery refuses after it.
test inputs-5.6 {a copy whose device is cut in its model name stops the check naming the device} -setup {
    inputs_test::begin
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
    inputs_test::age [lindex [inputs_test::stamps] 0]
    set copy [inputs_test::make_copy sky130_fd_sc_hd__dfxtp_1]
    inputs_test::write_text $copy [string map {nokit_pfet nokit_pf} [inputs_test::read_text $copy]]
} -body {
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
} -cleanup inputs_test::end -returnCodes error -match glob \
    -result {*/build/netlists/sky130_fd_sc_hd__dfxtp_1.spice:3: X1: model nokit_pf resolves to no primitive (*}

test inputs-5.7 {a copy whose device is typed by its model's name alone stops the check naming the device} -setup {
    inputs_test::begin
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
    inputs_test::age [lindex [inputs_test::stamps] 0]
    set copy [inputs_test::make_copy sky130_fd_sc_hd__dlxtn_1]
    inputs_test::write_text $copy [string map {nokit_nfet nokit_nfet_cut} [inputs_test::read_text $copy]]
} -body {
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
} -cleanup inputs_test::end -returnCodes error -match glob \
    -result {*/build/netlists/sky130_fd_sc_hd__dlxtn_1.spice:2: X0: model nokit_nfet_cut resolves to no primitive (*}

test inputs-5.8 {a copy cut inside a parameter stops the check naming the device} -setup {
    inputs_test::begin
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
    inputs_test::age [lindex [inputs_test::stamps] 0]
    set copy [inputs_test::make_copy sky130_fd_sc_hd__dfxtp_1]
    inputs_test::write_text $copy [string map {nokit_pfet "nokit_pfet w="} [inputs_test::read_text $copy]]
} -body {
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
} -cleanup inputs_test::end -returnCodes error -match glob \
    -result {*/build/netlists/sky130_fd_sc_hd__dfxtp_1.spice:3: X1 parameter w: '' is not a SPICE number}

test inputs-5.9 {a kit cell cut inside a device line stops the check with the kit file and line and writes no stamp} -setup {
    inputs_test::begin
    set netlist [inputs_test::kit_file $::env(PDK_ROOT)]
    inputs_test::write_text $netlist [string map {"X1 Q D VPWR VPB nokit_pfet" "X1 Q D VPWR"} [inputs_test::read_text $netlist]]
} -body {
    list [catch {::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells} message] \
        [string match "*/kit/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice:6: X1: model VPWR resolves to no primitive (*" $message] \
        [file exists $inputs_test::build]
} -cleanup {
    inputs_test::make_kit [file join $inputs_test::work kit]
    inputs_test::end
} -result {1 1 0}

test inputs-5.10 {a copy of a cell that flattens a kit cell passes} -setup {
    inputs_test::begin
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
    inputs_test::age [lindex [inputs_test::stamps] 0]
    set copy [inputs_test::make_copy sky130_fd_sc_hd__dfxtp_1]
    inputs_test::write_text $copy [join {
        {.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q}
        {Xinner D Q VGND VNB VPB VPWR Q sky130_fd_sc_hd__dlxtn_1}
        .ends {}
    } \n]
} -body {
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
} -cleanup inputs_test::end -result {}

# MODEL STAMP
# The files of the tt section carry no useful time either, so models.txt
# follows their content.
test inputs-7.0 {a model file changed at the same size and time rewrites models.txt alone} -setup {
    inputs_test::begin
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
    set times [lmap file [inputs_test::stamps] {inputs_test::age $file}]
    set before [inputs_test::read_text [lindex [inputs_test::stamps] 2]]
    set changed [file join $inputs_test::models cards pmos.spice]
    set time [file mtime $changed]
    set text [inputs_test::read_text $changed]
} -body {
    inputs_test::write_text $changed [string map {{pmos bins} {PMOS bins}} $text]
    file mtime $changed $time
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
    lassign $times kit_time request_time models_time
    lassign [inputs_test::stamps] kit request models
    set after [inputs_test::read_text $models]
    list [expr {[file size $changed] == [string length $text]}] [expr {[file mtime $changed] == $time}] \
        [expr {[file mtime $models] != $models_time}] \
        [expr {$after eq "[exec sha256sum {*}[inputs_test::model_files $inputs_test::models]]\n"}] \
        [llength [lmap old [split $before \n] new [split $after \n] {if {$old ne $new} {set new} continue}]] \
        [expr {[file mtime $kit] == $kit_time}] [expr {[file mtime $request] == $request_time}]
} -cleanup inputs_test::end -result {1 1 1 1 1 1 1}

test inputs-7.1 {the same models at another path rewrite models.txt} -setup {
    inputs_test::begin
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
    set time [inputs_test::age [lindex [inputs_test::stamps] 2]]
} -body {
    set other [file join $inputs_test::work other_models]
    inputs_test::use_models $other
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
    set models [lindex [inputs_test::stamps] 2]
    list [expr {[file mtime $models] != $time}] \
        [expr {[inputs_test::read_text $models] eq "[exec sha256sum {*}[inputs_test::model_files $other]]\n"}]
} -cleanup inputs_test::end -result {1 1}

test inputs-7.2 {a missing model file stops the check naming it and writes no stamp} -setup {
    inputs_test::begin
    set missing [file join $inputs_test::work missing_models]
    inputs_test::use_models $missing
    file delete [file join $missing fets passive.spice]
} -body {
    list [catch {::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells} message] \
        [string match "model library file not found: $missing/fets/passive.spice (included from $missing/models.lib.spice line 5)" $message] \
        [file exists $inputs_test::build]
} -cleanup inputs_test::end -result {1 1 0}

# MERGED LIBRARY
test inputs-6.0 {publish replaces the library and cells.txt and leaves no lock or temporary file} -setup {
    inputs_test::begin
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner $inputs_test::cells
    inputs_test::merged {sky130_fd_sc_hd__dfxtp_1}
    set written [inputs_test::library].1.2
    inputs_test::write_text $written [inputs_test::library_text $inputs_test::cells]
} -body {
    list [::isotau::inputs::publish $inputs_test::build $inputs_test::corner $written] \
        [expr {[inputs_test::read_text [inputs_test::library]] eq [inputs_test::library_text $inputs_test::cells]}] \
        [inputs_test::read_text [inputs_test::cell_set]] \
        [lsort [glob -tails -directory [file dirname [inputs_test::library]] *]]
} -cleanup inputs_test::end -result [list $inputs_test::cells 1 "sky130_fd_sc_hd__dfxtp_1\nsky130_fd_sc_hd__dlxtn_1\n" \
    {cells.txt isotau_hd_tt_025C_1v80.lib request.txt}]

test inputs-6.1 {publish drops a request for another set} -setup {
    inputs_test::begin
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner {sky130_fd_sc_hd__dfxtp_1}
    set written [inputs_test::library].1.2
    inputs_test::write_text $written [inputs_test::library_text $inputs_test::cells]
} -body {
    ::isotau::inputs::publish $inputs_test::build $inputs_test::corner $written
    list [file exists [lindex [inputs_test::stamps] 1]] [inputs_test::read_text [inputs_test::cell_set]]
} -cleanup inputs_test::end -result [list 0 "sky130_fd_sc_hd__dfxtp_1\nsky130_fd_sc_hd__dlxtn_1\n"]

test inputs-6.2 {publish drops a request for the same cells in another order} -setup {
    inputs_test::begin
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner [lreverse $inputs_test::cells]
    set written [inputs_test::library].1.2
    inputs_test::write_text $written [inputs_test::library_text $inputs_test::cells]
} -body {
    ::isotau::inputs::publish $inputs_test::build $inputs_test::corner $written
    file exists [lindex [inputs_test::stamps] 1]
} -cleanup inputs_test::end -result 0

test inputs-6.3 {a merged library with no cell fails and leaves the library and cells.txt} -setup {
    inputs_test::begin
    inputs_test::merged $inputs_test::cells
    set files [list [inputs_test::library] [inputs_test::cell_set]]
    foreach file $files {inputs_test::age $file}
    set before [inputs_test::snapshot $files]
    set written [inputs_test::library].1.2
    inputs_test::write_text $written "library (\"isotau_hd_tt_025C_1v80\") {\n}\n"
} -body {
    list [catch {::isotau::inputs::publish $inputs_test::build $inputs_test::corner $written} message] \
        [string match {merged library */isotau_hd_tt_025C_1v80.lib.1.2 holds no cell} $message] \
        [expr {[inputs_test::snapshot $files] eq $before}]
} -cleanup inputs_test::end -result {1 1 1}

test inputs-6.4 {publish into a folder held by a live process fails and leaves the library and cells.txt} -setup {
    inputs_test::begin
    inputs_test::merged {sky130_fd_sc_hd__dfxtp_1}
    set files [list [inputs_test::library] [inputs_test::cell_set]]
    set before [inputs_test::snapshot $files]
    set written [inputs_test::library].1.2
    inputs_test::write_text $written [inputs_test::library_text $inputs_test::cells]
    inputs_test::hold [file dirname [inputs_test::library]]
} -body {
    list [catch {::isotau::inputs::publish $inputs_test::build $inputs_test::corner $written} message] \
        [string match "*held by pid 1*" $message] [expr {[inputs_test::snapshot $files] eq $before}]
} -cleanup inputs_test::end -result {1 1 1}

# Two makes on one checkout: the check of one, the merge of the other, then
# the check of the first again.
test inputs-6.5 {a merge of another set between check and merge makes the next check ask again} -setup {
    inputs_test::begin
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner {sky130_fd_sc_hd__dfxtp_1}
    set written [inputs_test::library].1.2
    inputs_test::write_text $written [inputs_test::library_text $inputs_test::cells]
    ::isotau::inputs::publish $inputs_test::build $inputs_test::corner $written
} -body {
    ::isotau::inputs::check $inputs_test::build $inputs_test::corner {sky130_fd_sc_hd__dfxtp_1}
    list [inputs_test::read_text [lindex [inputs_test::stamps] 1]] \
        [::isotau::inputs::library_cells [inputs_test::library]] [inputs_test::read_text [inputs_test::cell_set]]
} -cleanup inputs_test::end -result [list "sky130_fd_sc_hd__dfxtp_1\n" $inputs_test::cells \
    "sky130_fd_sc_hd__dfxtp_1\nsky130_fd_sc_hd__dlxtn_1\n"]

test inputs-6.6 {cells of a merged library are read in their order} -setup inputs_test::begin -body {
    set file [file join $inputs_test::work cells.lib]
    inputs_test::write_text $file [inputs_test::library_text [lreverse $inputs_test::cells]]
    ::isotau::inputs::library_cells $file
} -cleanup inputs_test::end -result [lreverse $inputs_test::cells]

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
