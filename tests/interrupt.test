package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# A real make of a scratch tree is stopped while ngspice runs an analysis.
# The stand-in for ngspice hangs and ignores SIGINT and SIGHUP, so that only
# the runner can end it: every run in mode hang, and a run in a folder whose
# name matches GLOB in mode hang-in-GLOB. Otherwise it answers each RESULT of
# the deck.
namespace eval interrupt_test {
    variable work /tmp/isotau_interrupt.[pid]
    variable tree [file join $work tree]
    variable tools [file join $work bin]
    variable started [file join $work started]
    variable hung [file join $work hung]
    variable log [file join $work make.log]
    variable corner tt_025C_1v80
    variable cell sky130_fd_sc_hd__dfxtp_1
    variable folder [file join $tree build runs $corner $cell leakage]
    variable target build/runs/$corner/$cell/leakage/result.tcl
    # make check with its recipe alone: the library, the simulation tests and
    # the sensitised cells count as made
    variable check {-o lib -o test-sim -o sensitise-all check}
    variable seen {}
    variable stopped {}

    proc read_text {file} {
        set channel [open $file r]
        set text [read $channel]
        close $channel
        return $text
    }

    proc write_text {file text} {
        set channel [open $file w]
        puts -nonewline $channel $text
        close $channel
    }

    # Command words of make in the scratch tree, in a session and process
    # group of its own, with the flow's settings of a calling make dropped and
    # every signal at its default action, because a shell that starts a job
    # in the background ignores SIGINT in it.
    proc make_command {mode args} {
        variable tree
        variable tools
        list env --default-signal=INT,TERM,HUP -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u MAKEFILES \
            -u CORNER -u CELLS -u SENSITISED -u ISOTAU_CACHE PATH=$tools:$::env(PATH) ISOTAU_TEST_NGSPICE=$mode \
            setsid make --no-print-directory -C $tree {*}$args CELLS=dfxtp_1
    }

    proc run {mode args} {
        if {[catch {exec {*}[make_command $mode {*}$args] 2>@1} output options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                return -options $options $output
            }
            return [list [lindex $code 2] $output]
        }
        list 0 $output
    }

    # PROCESSES
    # Parent of every process, from /proc
    proc parents {} {
        set found {}
        foreach entry [glob -nocomplain -directory /proc {[0-9]*}] {
            if {[catch {read_text [file join $entry stat]} stat]} {
                continue
            }
            # the name in parentheses may hold spaces
            set rest [string range $stat [string last ")" $stat]+2 end]
            dict set found [file tail $entry] [lindex $rest 1]
        }
        return $found
    }

    proc descendants {pid} {
        set parents [parents]
        set found {}
        set next [list $pid]
        while {[llength $next] > 0} {
            set now $next
            set next {}
            dict for {child parent} $parents {
                if {$parent in $now && $child ni $found} {
                    lappend found $child
                    lappend next $child
                }
            }
        }
        return $found
    }

    # A zombie has ended; only its parent has not yet read its status.
    proc running {pid} {
        if {[catch {read_text /proc/$pid/stat} stat]} {
            return 0
        }
        expr {[lindex [string range $stat [string last ")" $stat]+2 end] 0] ne "Z"}
    }

    proc zombie {pid} {
        if {[catch {read_text /proc/$pid/stat} stat]} {
            return 0
        }
        expr {[lindex [string range $stat [string last ")" $stat]+2 end] 0] eq "Z"}
    }

    proc command_of {pid} {
        if {[catch {read_text /proc/$pid/cmdline} text]} {
            return ""
        }
        string trim [string map [list \0 " "] $text]
    }

    # Polls of 50 ms until SCRIPT is true, 600 at most
    proc wait_until {script} {
        for {set poll 0} {$poll < 600} {incr poll} {
            if {[uplevel 1 [list expr $script]]} {
                return 1
            }
            after 50
        }
        return 0
    }

    # STOPPED RUN
    # Starts COMMAND in the background, waits for the stand-in to hang,
    # sends SIGNAL to the command's process alone (TARGET process) or to its
    # process group (TARGET group, as a terminal does), and gives whether the
    # process ended and every process under it still running. The command
    # lines of the run at the signal are kept in seen.
    proc stopped_run {command signal target} {
        variable started
        variable hung
        variable log
        variable tree
        variable folder
        variable seen
        variable stopped
        file delete -force [file join $tree build cache] $started $hung [file join $folder result.tcl]
        set top [lindex [exec {*}$command >& $log &] end]
        set survivors {}
        set run {}
        set commands {}
        try {
            if {![wait_until {[file exists $hung]}]} {
                error "the stand-in ngspice never hung: [read_text $log]"
            }
            set run [descendants $top]
            set commands [lmap pid $run {command_of $pid}]
            set seen $commands
            set stopped $run
            if {$target eq "group"} {
                exec kill -$signal -- -$top
            } else {
                exec kill -$signal $top
            }
            set ended [wait_until {![running $top]}]
            wait_until {[llength [lmap pid $run {if {[running $pid]} {set pid} continue}]] == 0}
            foreach pid $run {
                if {[running $pid]} {
                    lappend survivors "$pid [command_of $pid]"
                }
            }
        } finally {
            # Processes of this run only, by their ids and command lines
            foreach pid $run command $commands {
                if {[running $pid] && [command_of $pid] eq $command} {
                    catch {exec kill -KILL $pid}
                }
            }
            foreach pid [list {*}[descendants $top] $top] {
                if {[running $pid]} {
                    catch {exec kill -KILL $pid}
                }
            }
        }
        list $ended $survivors
    }

    # Lock files left under the analysis folder
    proc locks {} {
        variable folder
        lmap name {lock states/lock op/lock} {
            if {[file exists [file join $folder $name]]} {set name} continue
        }
    }

    # SCRATCH CHECKOUT
    file delete -force $work
    file mkdir $tree $tools
    foreach entry {Makefile bin lib templates corners signoff} {
        file copy [file join $::root $entry] $tree
    }

    write_text [file join $tools ngspice] [string map [list @STARTED@ $started @HUNG@ $hung] {#!/bin/sh
case "$1" in
    -v) echo "ngspice-45 stand-in of interrupt.test"; exit 0 ;;
esac
folder=$(pwd)
echo "$$ $folder" >> '@STARTED@'
hang=
case "$ISOTAU_TEST_NGSPICE" in
    hang) hang=1 ;;
    hang-in-*) case "${folder##*/}" in ${ISOTAU_TEST_NGSPICE#hang-in-}) hang=1 ;; esac ;;
esac
if [ -n "$hang" ]; then
    echo $$ >> '@HUNG@'
    trap '' INT HUP
    exec sleep 100000
fi
awk '/^echo RESULT/ { sub(/^echo /, ""); print; want = 1; next }
     want && /^print / { for (i = 2; i <= NF; i++) printf "%s = 1.0000000000000000e-09\n", $i; want = 0 }' deck.sp
}]
    write_text [file join $tools signoff] "#!/bin/sh\necho 'signoff must not be started by interrupt.test' >&2\nexit 1\n"
    file attributes [file join $tools ngspice] -permissions 0755
    file attributes [file join $tools signoff] -permissions 0755

    # TREE UP TO DATE
    # make -n makes the generated makefiles for real. The plain netlist
    # stands in for the extracted view, which the stand-in never reads. make
    # -t then marks every target made, and the committed sample, merged for
    # real, gives the library that make check reads.
    variable ready [catch {
        lassign [run answer -n lib] status output
        if {$status != 0} {
            error "make -n lib: $output"
        }
        foreach file [glob -directory [file join $tree build mk $corner] *.mk] {
            foreach path [regexp -all -inline {\$\(B\)/\S+} [read_text $file]] {
                file mkdir [file join $tree build [file dirname [string range $path 5 end]]]
            }
        }
        file mkdir [file join $tree build extracted] [file join $tree build cells $corner]
        file copy -force [file join $tree build netlists $cell.spice] [file join $tree build extracted $cell.spice]
        lassign [run answer -t lib] status output
        if {$status != 0} {
            error "make -t lib: $output"
        }
        set cell_library [file join $tree build cells $corner $cell.lib]
        file copy -force [file join $::root samples ${cell}__$corner.lib] $cell_library
        exec touch $cell_library
        lassign [run answer lib] status output
        if {$status != 0} {
            error "make lib: $output"
        }
    } setup_error]
}

test interrupt-1.0 {the scratch tree is set up} -body {
    expr {$interrupt_test::ready ? $interrupt_test::setup_error : ""}
} -result {}

# SIGTERM
# make passes SIGTERM to its running recipe alone, so ngspice gets no signal.
test interrupt-2.0 {SIGTERM to make during an analysis leaves no process of the run} -body {
    interrupt_test::stopped_run [interrupt_test::make_command hang lib] TERM process
} -result {1 {}}

test interrupt-2.1 {a rerun after SIGTERM needs no cleanup} -body {
    lassign [interrupt_test::run answer $interrupt_test::target] status output
    list $status [file exists [file join $interrupt_test::folder result.tcl]] [interrupt_test::locks] \
        [string match {*held by*} $output]
} -result {0 1 {} 0}

# SIGINT
# Ctrl-C at a terminal sends it to the whole foreground process group.
test interrupt-3.0 {SIGINT to make's process group during an analysis leaves no process of the run} -body {
    interrupt_test::stopped_run [interrupt_test::make_command hang lib] INT group
} -result {1 {}}

test interrupt-3.1 {a rerun after SIGINT needs no cleanup} -body {
    lassign [interrupt_test::run answer $interrupt_test::target] status output
    list $status [file exists [file join $interrupt_test::folder result.tcl]] [interrupt_test::locks] \
        [string match {*held by*} $output]
} -result {0 1 {} 0}

# SIGKILL
# No handler of the runner could act on SIGKILL; the kernel ends ngspice.
test interrupt-4.0 {ngspice ends when the isotau process that started it is killed outright} -body {
    set script [file join $interrupt_test::work direct.tcl]
    interrupt_test::write_text $script {
        lappend auto_path [lindex $argv 0]
        package require isotau::ngspice
        ::isotau::ngspice::run [lindex $argv 1] "* stand-in deck\n.end\n"
    }
    interrupt_test::stopped_run [list env PATH=$interrupt_test::tools:$::env(PATH) ISOTAU_TEST_NGSPICE=hang \
        ISOTAU_CACHE=[file join $interrupt_test::work cache] [info nameofexecutable] $script \
        [file join $interrupt_test::tree lib] [file join $interrupt_test::work direct]] KILL process
} -result {1 {}}

# MAKE CHECK
# make check runs its steps from one shell, which is all that make signals.
# The check of the written constraints is stopped first. The rerun passes
# that check's run folder and is stopped in the sub-make of check-meta, while
# it makes the leakage result again (its states run).
test interrupt-5.0 {SIGTERM to make check during the constraint check leaves no process of the run} -body {
    interrupt_test::stopped_run [interrupt_test::make_command hang-in-check_* {*}$interrupt_test::check] TERM process
} -result {1 {}}

# The constraint check, orphaned when the recipe's shell died, ends as a
# zombie of pid 1, which this machine's init reaps only about every 1.5 s.
# runlock counts a zombie holder as live, so the rerun waits for the reaping.
test interrupt-5.1 {a rerun of make check takes the stopped check's run folder, and SIGTERM in its sub-make leaves no process} -setup {
    interrupt_test::wait_until {[llength [lmap pid $interrupt_test::stopped {
        if {[interrupt_test::zombie $pid]} {set pid} continue
    }]] == 0}
} -body {
    set rerun [interrupt_test::stopped_run [interrupt_test::make_command hang-in-states {*}$interrupt_test::check] TERM process]
    set folder [file join $interrupt_test::tree build runs $interrupt_test::corner $interrupt_test::cell check_setup_rising_D_rise]
    list {*}$rerun [string match {*held by*} [interrupt_test::read_text $interrupt_test::log]] \
        [expr {"$folder" in [lmap line [split [interrupt_test::read_text $interrupt_test::started] \n] {lrange $line 1 end}]}] \
        [file exists [file join $folder lock]] \
        [expr {"make check-meta" in $interrupt_test::seen}] \
        [llength [lsearch -all -glob $interrupt_test::seen {tclsh bin/isotau characterise * leakage}]]
} -result {1 {} 0 1 0 1 1}

test interrupt-5.2 {a rerun after SIGTERM in the sub-make needs no cleanup} -body {
    lassign [interrupt_test::run answer $interrupt_test::target] status output
    list $status [file exists [file join $interrupt_test::folder result.tcl]] [interrupt_test::locks] \
        [string match {*held by*} $output]
} -result {0 1 {} 0}

# SIGINT
test interrupt-5.3 {SIGINT to the process group of make check during the constraint check leaves no process of the run} -body {
    interrupt_test::stopped_run [interrupt_test::make_command hang-in-check_* {*}$interrupt_test::check] INT group
} -result {1 {}}

file delete -force $interrupt_test::work
cleanupTests
