package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require isotau::ngspice

# FAKE NGSPICE
# A shell script on PATH prints a canned log and exits with a set status, and
# counts its runs, so parsing and the cache are tested without a simulator.
namespace eval ngspice_test {
    variable work [file join [temporaryDirectory] ngspice]
    variable fake [file join $work fake]
    variable saved_path $::env(PATH)
    variable saved_cache [expr {[info exists ::env(ISOTAU_CACHE)] ? $::env(ISOTAU_CACHE) : ""}]
    file delete -force $work
    file mkdir $fake

    proc write {path text} {
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }

    write [file join $fake bin ngspice] [join {
        "#!/bin/sh"
        "if [ \"$1\" = \"-v\" ]; then"
        "    cat \"$ISOTAU_FAKE/version\""
        "    exit 0"
        "fi"
        "if [ \"$1\" != \"-b\" ] || [ \"$2\" != \"deck.sp\" ] || [ ! -f deck.sp ] || [ ! -f .spiceinit ]; then"
        "    echo \"fake ngspice: called wrongly in $(pwd) with $*\""
        "    exit 9"
        "fi"
        "echo run >> \"$ISOTAU_FAKE/calls\""
        "if [ -f \"$ISOTAU_FAKE/pause\" ]; then sleep \"$(cat \"$ISOTAU_FAKE/pause\")\"; fi"
        "cat \"$ISOTAU_FAKE/log\""
        "exit \"$(cat \"$ISOTAU_FAKE/status\")\""
        ""
    } \n]
    file attributes [file join $fake bin ngspice] -permissions 0755
    set ::env(ISOTAU_FAKE) $fake
    set ::env(PATH) [file join $fake bin]:$saved_path

    proc version {text} {
        variable fake
        write [file join $fake version] $text
    }

    proc fake {log {status 0}} {
        variable fake
        write [file join $fake log] $log
        write [file join $fake status] $status\n
    }

    proc calls {} {
        variable fake
        set file [file join $fake calls]
        if {![file exists $file]} {
            return 0
        }
        set channel [open $file]
        set count [llength [split [string trim [read $channel]] \n]]
        close $channel
        return $count
    }

    proc reset {} {
        variable fake
        file delete [file join $fake calls] [file join $fake pause]
        version "******\n** ngspice-45 : Circuit level simulation program\n** Compiled with KLU Direct Linear Solver\n"
        fake $::ngspice_test::clean_log
    }

    proc read_file {path} {
        set channel [open $path]
        set text [read $channel]
        close $channel
        return $text
    }

    # Runs a deck in a fresh folder under the work area, cache in the work area.
    proc run {name text args} {
        variable work
        ::isotau::ngspice::run [file join $work runs $name] $text \
            -cache [file join $work cache] {*}$args
    }

    proc cached {} {
        dict get $::isotau::ngspice::last cached
    }

    # Error code kind and whether the message names the run folder.
    proc failure {name text args} {
        variable work
        if {![catch {run $name $text {*}$args} message options]} {
            return "no error"
        }
        set folder [file join $work runs $name]
        list [lindex [dict get $options -errorcode] 2] \
            [expr {[string first $folder $message] >= 0}]
    }

    variable clean_log [join {
        ""
        "Note: Compatibility modes selected: hs a"
        ""
        "Circuit: * isotau delay"
        ""
        "No. of Data Rows : 2014"
        "delay               =  1.234568e-10"
        "transition          =  5.000000e-11"
        "RESULT point 0"
        "delay = 1.2345678901234567e-10"
        "tran1.transition = 5.0000000000000003e-11"
        "settled = 1.7999999999999998e+00"
        "delay               =  2.000000e-10"
        "RESULT point 1"
        "delay = 2.0000000000000001e-10"
        "transition = -6.000000000000000e-11"
        "settled = 0.0000000000000000e+00"
        "Note: Simulation executed from .control section"
        ""
    } \n]

    variable deck "* isotau delay\nv1 a 0 1\n.end\n"
}
ngspice_test::reset

# VERSION
test ngspice-1.0 {version is the line naming ngspice} -body {
    ::isotau::ngspice::version
} -result {ngspice-45 : Circuit level simulation program}

test ngspice-1.1 {no version line fails} -setup {
    ngspice_test::version "banner\n"
} -body {
    ::isotau::ngspice::version
} -cleanup {
    ngspice_test::reset
} -returnCodes error -match glob -result {*ngspice -v printed no version line}

test ngspice-1.2 {missing ngspice fails} -setup {
    set env(PATH) [file join $ngspice_test::work nothing]
} -body {
    ::isotau::ngspice::version
} -cleanup {
    set env(PATH) [file join $ngspice_test::fake bin]:$ngspice_test::saved_path
} -returnCodes error -result {ngspice not found on PATH}

# INPUTS
# deck includes a.sp, which includes sub/b.sp, which includes ../c.sp; the deck
# calls section tt of lib.sp, whose tt includes tt.sp and whose ff names a
# file that does not exist and must not be followed.
namespace eval ngspice_test {
    variable tree [file join $work tree]
    write [file join $tree deck.sp] [join {
        ".include title_not_read.sp"
        ".INCLUDE \"a.sp\""
        "* .include commented.sp"
        ".lib 'lib.sp' tt"
        "r1 a 0 1k"
        ".control"
        ".include control_not_read.sp"
        ".endc"
        ".end"
        ""
    } \n]
    write [file join $tree .spiceinit] "set num_threads=1\n"
    write [file join $tree a.sp] ".inc sub/b.sp\n.include a.sp\n"
    write [file join $tree sub b.sp] ".include ../c.sp\n"
    write [file join $tree c.sp] "r9 a 0 l=150000u\n"
    write [file join $tree lib.sp] [join {
        ".lib ff"
        ".include ff_missing.sp"
        ".endl ff"
        ".lib tt"
        ".include tt.sp"
        ".endl tt"
        ""
    } \n]
    write [file join $tree tt.sp] ".param k=1\n"

    proc names {files} {
        variable tree
        set names {}
        foreach file $files {
            lappend names [string range $file [string length $tree/] end]
        }
        return $names
    }
}

test ngspice-2.0 {includes followed to the bottom, .spiceinit first} -body {
    ngspice_test::names [::isotau::ngspice::inputs [file join $ngspice_test::tree deck.sp]]
} -result {.spiceinit a.sp sub/b.sp c.sp lib.sp tt.sp}

test ngspice-2.1 {missing include fails naming the file and line} -setup {
    ngspice_test::write [file join $ngspice_test::tree sub b.sp] ".include ../c.sp\n\n.include gone.sp\n"
} -body {
    ::isotau::ngspice::inputs [file join $ngspice_test::tree deck.sp]
} -cleanup {
    ngspice_test::write [file join $ngspice_test::tree sub b.sp] ".include ../c.sp\n"
} -returnCodes error -result "[file join $ngspice_test::tree sub b.sp] line 3: included file not found: [file join $ngspice_test::tree sub gone.sp]"

test ngspice-2.2 {missing section of a .lib call fails naming the file} -setup {
    ngspice_test::write [file join $ngspice_test::tree lib.sp] ".lib ff\n.endl ff\n"
} -body {
    ::isotau::ngspice::inputs [file join $ngspice_test::tree deck.sp]
} -cleanup {
    ngspice_test::write [file join $ngspice_test::tree lib.sp] ".lib ff\n.include ff_missing.sp\n.endl ff\n.lib tt\n.include tt.sp\n.endl tt\n"
} -returnCodes error -match glob -result "section tt not found in [file join $ngspice_test::tree lib.sp] (called from */deck.sp line 4)"

test ngspice-2.3 {missing deck fails} -body {
    ::isotau::ngspice::inputs [file join $ngspice_test::tree nodeck.sp]
} -returnCodes error -result "deck not found: [file join $ngspice_test::tree nodeck.sp]"

test ngspice-2.4 {unclosed quote fails naming the file and line} -setup {
    ngspice_test::write [file join $ngspice_test::tree bad.sp] "title\n.include \"a.sp\n"
} -body {
    ::isotau::ngspice::inputs [file join $ngspice_test::tree bad.sp]
} -returnCodes error -result "[file join $ngspice_test::tree bad.sp] line 2: unclosed quote in '.include \"a.sp'"

# KEY
namespace eval ngspice_test {
    proc key {} {
        variable tree
        ::isotau::ngspice::key [file join $tree deck.sp]
    }

    # Replaces one character of a file at a given offset, keeping its size,
    # and returns the character it replaced.
    proc poke {path offset char} {
        set text [read_file $path]
        write $path [string replace $text $offset $offset $char]
        string index $text $offset
    }
}

test ngspice-3.0 {key is 64 hex digits and repeatable} -body {
    set first [ngspice_test::key]
    list [regexp {^[0-9a-f]{64}$} $first] [expr {$first eq [ngspice_test::key]}]
} -result {1 1}

test ngspice-3.1 {one digit of an included file, same size, is a new key} -body {
    set path [file join $ngspice_test::tree c.sp]
    set before [ngspice_test::key]
    set size [file size $path]
    ngspice_test::poke $path 9 3
    set after [ngspice_test::key]
    set changed_size [file size $path]
    ngspice_test::poke $path 9 1
    list [expr {$size == $changed_size}] [expr {$before ne $after}] \
        [expr {$before eq [ngspice_test::key]}]
} -result {1 1 1}

test ngspice-3.2 {change in the called .lib section's include is a new key} -body {
    set path [file join $ngspice_test::tree tt.sp]
    set before [ngspice_test::key]
    ngspice_test::poke $path 9 2
    set after [ngspice_test::key]
    ngspice_test::poke $path 9 1
    expr {$before ne $after}
} -result 1

test ngspice-3.3 {.spiceinit and the deck itself are in the key} -body {
    set before [ngspice_test::key]
    set old [ngspice_test::poke [file join $ngspice_test::tree .spiceinit] 16 2]
    set init_changed [ngspice_test::key]
    ngspice_test::poke [file join $ngspice_test::tree .spiceinit] 16 $old
    set old [ngspice_test::poke [file join $ngspice_test::tree deck.sp] 47 x]
    set deck_changed [ngspice_test::key]
    ngspice_test::poke [file join $ngspice_test::tree deck.sp] 47 $old
    list [expr {$before ne $init_changed}] [expr {$before ne $deck_changed}] \
        [expr {$before eq [ngspice_test::key]}]
} -result {1 1 1}

test ngspice-3.4 {another ngspice version is a new key} -body {
    set before [ngspice_test::key]
    ngspice_test::version "** ngspice-44 : Circuit level simulation program\n"
    set after [ngspice_test::key]
    ngspice_test::reset
    expr {$before ne $after}
} -result 1

test ngspice-3.5 {same files in another folder give the same key} -body {
    set other [file join $ngspice_test::work tree_copy]
    file delete -force $other
    file copy $ngspice_test::tree $other
    expr {[ngspice_test::key] eq [::isotau::ngspice::key [file join $other deck.sp]]}
} -result 1

test ngspice-3.6 {a checkout copied elsewhere gives the same key, and its files still count} -setup {
    foreach name {one two} {
        set top [file join $ngspice_test::work checkout_$name]
        file delete -force $top
        file mkdir [file join $top build cell] [file join $top build runs]
        ngspice_test::write [file join $top build cell dut.spice] ".subckt dut a\nr1 a 0 1k\n.ends\n"
        ngspice_test::write [file join $top build runs deck.sp] \
            "* copy test\n.include \"[file join $top build cell dut.spice]\"\nx1 a dut\n.end\n"
    }
} -body {
    set one [file join $ngspice_test::work checkout_one]
    set two [file join $ngspice_test::work checkout_two]
    set same [expr {[::isotau::ngspice::key [file join $one build runs deck.sp] $one]
        eq [::isotau::ngspice::key [file join $two build runs deck.sp] $two]}]
    ngspice_test::poke [file join $two build cell dut.spice] 20 2
    set changed [expr {[::isotau::ngspice::key [file join $one build runs deck.sp] $one]
        ne [::isotau::ngspice::key [file join $two build runs deck.sp] $two]}]
    list $same $changed
} -result {1 1}

# RUN AND PARSE
test ngspice-4.0 {clean log gives its records} -setup {
    ngspice_test::reset
} -body {
    ngspice_test::run clean $ngspice_test::deck -expect {{point 0} {point 1}}
} -result {{key {point 0} values {delay 1.2345678901234567e-10 transition 5.0000000000000003e-11 settled 1.7999999999999998e+00}} {key {point 1} values {delay 2.0000000000000001e-10 transition -6.000000000000000e-11 settled 0.0000000000000000e+00}}}

test ngspice-4.1 {run folder holds deck, .spiceinit, log and result} -body {
    set folder [file join $ngspice_test::work runs clean]
    list [ngspice_test::read_file [file join $folder .spiceinit]] \
        [expr {[ngspice_test::read_file [file join $folder deck.sp]] eq $ngspice_test::deck}] \
        [expr {[ngspice_test::read_file [file join $folder run.log]] eq $ngspice_test::clean_log}] \
        [::isotau::ngspice::result $folder]
} -result [list "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n" 1 1 \
    {{key {point 0} values {delay 1.2345678901234567e-10 transition 5.0000000000000003e-11 settled 1.7999999999999998e+00}} {key {point 1} values {delay 2.0000000000000001e-10 transition -6.000000000000000e-11 settled 0.0000000000000000e+00}}}]

test ngspice-4.2 {no RESULT and no -expect is an empty list} -setup {
    ngspice_test::reset
    ngspice_test::fake "Note: nothing printed\n"
} -body {
    ngspice_test::run empty "* empty\n.end\n"
} -result {}

test ngspice-4.3 {missing expected RESULT fails naming the folder} -setup {
    ngspice_test::reset
} -body {
    ngspice_test::failure expect "* expect\n.end\n" -expect {{point 0} {point 10}}
} -result {EXPECT 1}

test ngspice-4.4 {point 1 does not stand for point 10} -setup {
    ngspice_test::reset
} -body {
    catch {ngspice_test::run expect "* expect\n.end\n" -expect {{point 1} {point 10}}} message
    string range $message [string first printed $message] end
} -result {printed no RESULT point 10}

foreach {number name line} {
    0 error_colon "Error: no such vector v(q)"
    1 error_lower "doAnalyses: error: singular matrix"
    2 error_line "Error on line 3 or its substitute:"
    3 timestep "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-23"
    4 aborted "tran simulation(s) aborted"
    5 command "frobnicate: no such command available in ngspice"
    6 parameter "  unknown parameter (foo) "
    7 open "cannot open file cell.spice"
    8 checkvalid "Warning from checkvalid: vector delay is not available or has zero length."
} {
    test ngspice-5.$number "log line fails the run: $name" -setup {
        ngspice_test::reset
        ngspice_test::fake "Circuit: x\n$line\nRESULT point 0\ndelay = 1.0000000000000000e-10\n"
    } -body {
        ngspice_test::failure log_$name "* $name\n.end\n"
    } -result {LOG 1}
}

test ngspice-5.9 {failed measure fails naming the folder and line} -setup {
    ngspice_test::reset
    ngspice_test::fake [join {
        "No. of Data Rows : 2014"
        ""
        "Error: measure  delay  trig(TRIG) : out of interval"
        " meas tran delay trig v(clk) val=0.9 rise=1 targ v(q) val=0.9 rise=1 failed!"
        "RESULT point 0"
        "delay = 1.0000000000000000e-10"
        ""
    } \n]
} -body {
    catch {ngspice_test::run meas "* meas\n.end\n"} message options
    list [lindex [dict get $options -errorcode] 2] $message
} -result [list MEASURE "ngspice run in [file join $ngspice_test::work runs meas]: failed measure at run.log line 3: Error: measure  delay  trig(TRIG) : out of interval (2 problem lines in all)"]

test ngspice-5.10 {failed line without an error line also fails} -setup {
    ngspice_test::reset
    ngspice_test::fake " meas tran hold when v(q)=0.9 fall=1 failed!\nRESULT point 0\nhold = 1.0000000000000000e-10\n"
} -body {
    ngspice_test::failure meas_only "* meas only\n.end\n"
} -result {MEASURE 1}

test ngspice-5.11 {non-zero exit fails naming the folder} -setup {
    ngspice_test::reset
    ngspice_test::fake "Error: Could not find include file cell.spice\n" 1
} -body {
    catch {ngspice_test::run exit "* exit\n.end\n"} message options
    list [lindex [dict get $options -errorcode] 2] $message
} -result [list EXIT "ngspice run in [file join $ngspice_test::work runs exit] ended with exit status 1, run.log line 1: Error: Could not find include file cell.spice"]

test ngspice-5.12 {non-zero exit with a clean log still fails} -setup {
    ngspice_test::reset
    ngspice_test::fake $ngspice_test::clean_log 139
} -body {
    ngspice_test::failure crash "* crash\n.end\n"
} -result {EXIT 1}

test ngspice-5.13 {printed value that is not a number fails} -setup {
    ngspice_test::reset
    ngspice_test::fake "RESULT point 0\ndelay = nan\n"
} -body {
    ngspice_test::failure nan "* nan\n.end\n"
} -result {PARSE 1}

test ngspice-5.13.1 {value printed without numdgt=16 fails} -setup {
    ngspice_test::reset
    ngspice_test::fake "RESULT point 0\ndelay = 1.234568e-10\n"
} -body {
    catch {ngspice_test::run short "* short\n.end\n"} message
    string range $message [string first "value of" $message] end
} -result {value of delay has fewer than 16 digits (set numdgt=16 before print): delay = 1.234568e-10}

test ngspice-5.13.2 {16 digits, as ngspice prints a negative value, are enough} -setup {
    ngspice_test::reset
    ngspice_test::fake "RESULT point 0\ndelay = -1.234567890123456e-10\n"
} -body {
    ngspice_test::run short "* negative\n.end\n"
} -result {{key {point 0} values {delay -1.234567890123456e-10}}}

test ngspice-5.13.3 {15 digits are one too few} -setup {
    ngspice_test::reset
    ngspice_test::fake "RESULT point 0\ndelay = -1.23456789012345e-10\n"
} -body {
    ngspice_test::failure short "* fifteen\n.end\n"
} -result {PARSE 1}

test ngspice-5.14 {RESULT without values fails} -setup {
    ngspice_test::reset
    ngspice_test::fake "RESULT point 0\nNote: done\n"
} -body {
    ngspice_test::failure novalues "* no values\n.end\n"
} -result {PARSE 1}

test ngspice-5.15 {value printed twice for one RESULT fails} -setup {
    ngspice_test::reset
    ngspice_test::fake "RESULT point 0\ndelay = 1.0000000000000000e-10\ntran2.delay = 2.0000000000000000e-10\n"
} -body {
    ngspice_test::failure twice "* twice\n.end\n"
} -result {PARSE 1}

test ngspice-5.16 {RESULT without a key fails} -setup {
    ngspice_test::reset
    ngspice_test::fake "RESULT\ndelay = 1.0000000000000000e-10\n"
} -body {
    ngspice_test::failure nokey "* no key\n.end\n"
} -result {PARSE 1}

test ngspice-5.17 {meas echo lines and vector names with dots} -setup {
    ngspice_test::reset
    ngspice_test::fake [join {
        "RESULT node x1"
        "v(x1.n1) = 1.0000000000000000e+00"
        "const.k = 3.0000000000000000e+00"
        "m1                  =  1.000000e+00"
        "other = 2.0000000000000000e+00"
        ""
    } \n]
} -body {
    ngspice_test::run dots "* dots\n.end\n"
} -result {{key {node x1} values {v(x1.n1) 1.0000000000000000e+00 k 3.0000000000000000e+00}}}

test ngspice-5.18 {failed run leaves no result and no cache entry} -setup {
    ngspice_test::reset
    ngspice_test::run stale "* stale\n.end\n"
    ngspice_test::fake "Error: broken\n"
} -body {
    catch {ngspice_test::run stale "* stale again\n.end\n"}
    set calls [ngspice_test::calls]
    catch {ngspice_test::run stale "* stale again\n.end\n"}
    list [file exists [file join $ngspice_test::work runs stale result.tcl]] \
        [expr {[ngspice_test::calls] - $calls}]
} -result {0 1}

test ngspice-5.19 {missing include fails naming the run folder and the file} -body {
    catch {ngspice_test::run include "* include\n.include [file join $ngspice_test::tree gone.sp]\n.end\n"} message options
    list [lindex [dict get $options -errorcode] 2] $message
} -result [list INPUT "ngspice run in [file join $ngspice_test::work runs include]: [file join $ngspice_test::work runs include deck.sp] line 2: included file not found: [file join $ngspice_test::tree gone.sp]"]

test ngspice-5.20 {unknown option fails} -body {
    ngspice_test::run option "* x\n.end\n" -keys {a}
} -returnCodes error -result {ngspice::run: unknown option '-keys' (use -expect or -cache)}

# CACHE
namespace eval ngspice_test {
    variable cached_deck "* cached\n.include [file join $tree a.sp]\n.end\n"
}

test ngspice-6.0 {first run misses, second hits without running} -setup {
    ngspice_test::reset
    file delete -force [file join $ngspice_test::work cache]
} -body {
    set first [ngspice_test::run hit $ngspice_test::cached_deck]
    set miss [list [ngspice_test::calls] [ngspice_test::cached]]
    file delete [file join $ngspice_test::work runs hit run.log]
    set second [ngspice_test::run hit $ngspice_test::cached_deck -expect {{point 1}}]
    list $miss [ngspice_test::calls] [ngspice_test::cached] [expr {$first eq $second}] \
        [expr {[ngspice_test::read_file [file join $ngspice_test::work runs hit run.log]] eq $ngspice_test::clean_log}]
} -result {{1 0} 1 1 1 1}

test ngspice-6.1 {hit in another run folder} -body {
    ngspice_test::run hit_elsewhere $ngspice_test::cached_deck
    list [ngspice_test::calls] [ngspice_test::cached] \
        [file exists [file join $ngspice_test::work runs hit_elsewhere result.tcl]]
} -result {1 1 1}

test ngspice-6.2 {DR7: one digit of an included file, same size, misses} -body {
    set path [file join $ngspice_test::tree c.sp]
    set size [file size $path]
    ngspice_test::poke $path 9 3
    ngspice_test::run hit $ngspice_test::cached_deck
    set changed [list [expr {[file size $path] == $size}] [ngspice_test::calls] [ngspice_test::cached]]
    ngspice_test::poke $path 9 1
    ngspice_test::run hit $ngspice_test::cached_deck
    list $changed [ngspice_test::calls] [ngspice_test::cached]
} -result {{1 2 0} 2 1}

test ngspice-6.3 {DR7: change two includes deep misses} -body {
    set path [file join $ngspice_test::tree c.sp]
    ngspice_test::write $path "r9 a 0 l=300000u\n"
    ngspice_test::run hit $ngspice_test::cached_deck
    set changed [list [ngspice_test::calls] [ngspice_test::cached]]
    ngspice_test::write $path "r9 a 0 l=150000u\n"
    ngspice_test::run hit $ngspice_test::cached_deck
    list $changed [ngspice_test::calls] [ngspice_test::cached]
} -result {{3 0} 3 1}

test ngspice-6.4 {hit still checks -expect} -body {
    catch {ngspice_test::run hit $ngspice_test::cached_deck -expect {{point 2}}} message options
    list [lindex [dict get $options -errorcode] 2] [ngspice_test::calls] \
        [file exists [file join $ngspice_test::work runs hit result.tcl]]
} -result {EXPECT 3 0}

test ngspice-6.5 {cache holds one log and one result per key, no temporary files} -body {
    set names {}
    foreach file [glob -directory [file join $ngspice_test::work cache] *] {
        lappend names [regsub {^[0-9a-f]{64}} [file tail $file] KEY]
    }
    lsort -unique $names
} -result {KEY.log}

test ngspice-6.6 {entry cut in half is reported, deleted and run again} -setup {
    ngspice_test::reset
    file delete -force [file join $ngspice_test::work cache]
    ngspice_test::run cut $ngspice_test::cached_deck
    set entry [file join $ngspice_test::work cache [dict get $::isotau::ngspice::last key].log]
    set text [ngspice_test::read_file $entry]
    ngspice_test::write $entry [string range $text 0 [expr {[string length $text] / 2}]]
} -body {
    set records [ngspice_test::run cut $ngspice_test::cached_deck -expect {{point 1}}]
    list [llength $records] [ngspice_test::calls] [ngspice_test::cached] \
        [expr {[ngspice_test::read_file $entry] eq $text}]
} -match glob -errorOutput "isotau: cache entry [file join $ngspice_test::work cache]/*.log: log holds * bytes, its header says *; deleted, running again\n" \
  -result {2 2 0 1}

test ngspice-6.6.1 {entry without its checksum line is reported and run again} -setup {
    ngspice_test::reset
    file delete -force [file join $ngspice_test::work cache]
    ngspice_test::run bare $ngspice_test::cached_deck
    set entry [file join $ngspice_test::work cache [dict get $::isotau::ngspice::last key].log]
    ngspice_test::write $entry $ngspice_test::clean_log
} -body {
    ngspice_test::run bare $ngspice_test::cached_deck
    list [ngspice_test::calls] [ngspice_test::cached]
} -match glob -errorOutput "isotau: cache entry [file join $ngspice_test::work cache]/*.log: first line is not *; deleted, running again\n" \
  -result {2 0}

test ngspice-6.6.2 {entry whose checksum holds is a hit} -body {
    ngspice_test::run bare $ngspice_test::cached_deck
    list [ngspice_test::calls] [ngspice_test::cached]
} -result {2 1}

test ngspice-6.6.3 {checksum line with a wrong sum fails it} -setup {
    set text [ngspice_test::read_file $entry]
    regexp {sha256 ([0-9a-f]{64})} $text -> sum
    set other [string map {0 1 1 0} $sum]
    ngspice_test::write $entry [string map [list $sum $other] $text]
} -body {
    ngspice_test::run bare $ngspice_test::cached_deck
    list [ngspice_test::calls] [ngspice_test::cached]
} -match glob -errorOutput "*checksum of the log fails; deleted, running again\n" -result {3 0}

test ngspice-6.7 {ISOTAU_CACHE names the cache when -cache is not given} -setup {
    ngspice_test::reset
    set env(ISOTAU_CACHE) [file join $ngspice_test::work env_cache]
    file delete -force $env(ISOTAU_CACHE)
} -body {
    ::isotau::ngspice::run [file join $ngspice_test::work runs env] "* env cache\n.end\n"
    llength [glob -directory $env(ISOTAU_CACHE) *.log]
} -cleanup {
    if {$ngspice_test::saved_cache eq ""} {
        unset env(ISOTAU_CACHE)
    } else {
        set env(ISOTAU_CACHE) $ngspice_test::saved_cache
    }
} -result 1

# EDITED AND CUT ENTRIES
# One number changed in every file of an entry, as an edit by hand would, must
# not reach the result: the entry is reported, deleted and run again.
namespace eval ngspice_test {
    proc entry_files {} {
        variable work
        glob -directory [file join $work cache] [dict get $::isotau::ngspice::last key]*
    }

    proc edit_entry {from to} {
        foreach file [entry_files] {
            set text [read_file $file]
            if {[string first $from $text] >= 0} {
                write $file [string map [list $from $to] $text]
            }
        }
    }
}

test ngspice-6.8 {DR15: one number edited in a cache entry is reported, deleted and run again} -setup {
    ngspice_test::reset
    file delete -force [file join $ngspice_test::work cache]
    ngspice_test::run edited $ngspice_test::cached_deck
    ngspice_test::edit_entry 1.2345678901234567e-10 9.2345678901234567e-10
} -body {
    set records [ngspice_test::run edited $ngspice_test::cached_deck -expect {{point 0}}]
    set delay [dict get [lindex $records 0] values delay]
    list $delay [ngspice_test::calls] [ngspice_test::cached]
} -match glob -errorOutput "*cache entry*[file join $ngspice_test::work cache]*checksum*deleted*" \
  -result {1.2345678901234567e-10 2 0}

# PARALLEL
# Two processes run the same deck at once into one cache. Both must succeed
# and leave one whole entry behind.
test ngspice-7.0 {parallel runs of one deck share the cache safely} -setup {
    ngspice_test::reset
    ngspice_test::write [file join $ngspice_test::fake pause] 0.3
    set cache [file join $ngspice_test::work parallel_cache]
    file delete -force $cache
    set script [file join $ngspice_test::work parallel.tcl]
    ngspice_test::write $script [join [list \
        [list lappend auto_path [file join $root lib]] \
        "package require isotau::ngspice" \
        "set records \[::isotau::ngspice::run \[lindex \$argv 0\] {* parallel\n.end\n} -cache [list $cache] -expect {{point 0}}\]" \
        "puts \[llength \$records\]"] \n]
} -body {
    set pipes {}
    foreach name {one two} {
        lappend pipes [open |[list [info nameofexecutable] $script [file join $ngspice_test::work runs parallel_$name]] r]
    }
    set outputs {}
    foreach pipe $pipes {
        lappend outputs [string trim [read $pipe]]
        close $pipe
    }
    set names {}
    foreach file [glob -directory $cache *] {
        lappend names [regsub {^[0-9a-f]{64}} [file tail $file] KEY]
    }
    list $outputs [ngspice_test::calls] [lsort $names]
} -cleanup {
    file delete [file join $ngspice_test::fake pause]
} -result {{2 2} 2 KEY.log}

# Two processes on one run folder: the second stops and names the holder,
# and the first finishes untouched.
test ngspice-7.1 {second run on a held run folder stops naming the holder} -setup {
    ngspice_test::reset
    ngspice_test::write [file join $ngspice_test::fake pause] 1.5
    set cache [file join $ngspice_test::work locked_cache]
    set folder [file join $ngspice_test::work runs locked]
    file delete -force $cache $folder
    set script [file join $ngspice_test::work locked.tcl]
    ngspice_test::write $script [join [list \
        [list lappend auto_path [file join $root lib]] \
        "package require isotau::ngspice" \
        "if {\[catch {::isotau::ngspice::run [list $folder] {* locked\n.end\n} -cache [list $cache] -expect {{point 0}}} records options\]} {" \
        "    puts \"error \[lrange \[dict get \$options -errorcode\] 0 2\] \$records\"" \
        "} else {" \
        "    puts \"records \[llength \$records\]\""\
        "}"] \n]
} -body {
    set first [open |[list [info nameofexecutable] $script] r]
    set holder [pid $first]
    for {set poll 0} {$poll < 200 && ![file exists [file join $folder lock]]} {incr poll} {
        after 20
    }
    set second [exec [info nameofexecutable] $script]
    set first_output [string trim [read $first]]
    close $first
    list [regexp "^error ISOTAU LOCK HELD run folder $folder is held by pid $holder " $second] \
        [regexp {records 2$} $first_output] [ngspice_test::calls] \
        [file exists [file join $folder lock]]
} -cleanup {
    file delete [file join $ngspice_test::fake pause]
} -result {1 1 1 0}

set env(PATH) $ngspice_test::saved_path
unset env(ISOTAU_FAKE)
file delete -force $ngspice_test::work
cleanupTests
