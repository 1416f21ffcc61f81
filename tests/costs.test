package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require isotau::costs

namespace eval costs_test {
    variable cases [file join $::root tests cases costs]
    variable work [file join [temporaryDirectory] costs]
    variable count 0
    file delete -force $work
    file mkdir $work

    proc write {path text} {
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }

    proc contents {path} {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        return $text
    }

    # A fresh copy of the fake runs and its CPU log, with RUNS in the log
    # replaced by the copy's path. Gives {runs cpu}.
    proc tree {} {
        variable cases
        variable work
        variable count
        set folder [file join $work tree[incr count]]
        file mkdir $folder
        file copy [file join $cases runs] $folder
        set runs [file join $folder runs]
        set cpu [file join $folder cpu.log]
        write $cpu [string map [list RUNS $runs] [contents [file join $cases cpu.txt]]]
        list $runs $cpu
    }

    proc drop_line {cpu pattern} {
        set lines [split [contents $cpu] \n]
        write $cpu [join [lsearch -all -inline -not -glob $lines $pattern] \n]
    }

    proc failure {script} {
        if {![catch {uplevel 1 $script} message]} {
            return "no error: $message"
        }
        return $message
    }

    proc run {label described analyses {wall 1200.0}} {
        dict create label $label described $described commit_date 2000-01-01 run_date 2000-01-02 \
            wall $wall cores 8 jobs 8 analyses $analyses
    }

    # Analyses of one kind each with the given core-seconds and transients
    proc analyses {base_seconds constraint_transients} {
        dict create \
            delay_CLK_Q_rise [dict create kind delay runs 2 transients 20 seconds $base_seconds points {}] \
            setup_CLK_D_rise [dict create kind constraint runs 1 transients $constraint_transients \
                seconds 0.0 points {}] \
            meta_CLK_D_rise_base [dict create kind metastability runs 1 transients 70 seconds 900.0 points {}]
    }

    proc line_of {text prefix} {
        foreach line [split $text \n] {
            if {[string match $prefix* $line]} {
                return $line
            }
        }
        return ""
    }
}

# KINDS
test costs-kind-1 {analysis folders fall into their kinds} -body {
    lmap analysis {delay_CLK_Q_fall setup_CLK_D_rise hold_CLK_D_fall pulse_CLK_high
            meta_CLK_D_rise_step capacitance leakage sensitise} {
        ::isotau::costs::kind $analysis
    }
} -result {delay constraint constraint pulse metastability capacitance leakage sensitise}

test costs-kind-2 {an unknown analysis folder fails naming it} -body {
    costs_test::failure {::isotau::costs::kind nonseq_SET_B_RESET_B_rise}
} -match glob -result {analysis folder nonseq_SET_B_RESET_B_rise is of no known kind*}
test costs-kind-3 {recovery and removal count as constraint tables} -body {
    list [::isotau::costs::kind recovery_CLK_RESET_B_rise] [::isotau::costs::kind removal_CLK_RESET_B_rise]
} -result {constraint constraint}

# TRANSIENTS
test costs-transients-1 {data row lines are counted, the operating point too} -body {
    set cases $costs_test::cases
    list [::isotau::costs::transients [file join $cases runs setup_CLK_D_rise run.log]] \
        [::isotau::costs::transients [file join $cases runs leakage op run.log]]
} -result {12 1}

test costs-transients-2 {a run.log with no data row line fails} -body {
    set log [file join $costs_test::work empty run.log]
    costs_test::write $log "Circuit: * isotau fake run\nngspice-45 done\n"
    costs_test::failure {::isotau::costs::transients $log}
} -match glob -result {*empty/run.log has no 'No. of Data Rows' line*}

# MEASUREMENT
test costs-measure-1 {per-analysis sums against hand sums, subfolders counted in} -body {
    lassign [costs_test::tree] runs cpu
    set analyses [::isotau::costs::measure $runs $cpu]
    lmap {analysis data} $analyses {
        list $analysis [dict get $data kind] [dict get $data runs] [dict get $data transients] \
            [format %.3f [dict get $data seconds]]
    }
} -result {{delay_CLK_Q_rise delay 2 7 22.000} {hold_CLK_D_fall constraint 1 15 40.750}\
    {setup_CLK_D_rise constraint 1 12 30.750} {meta_CLK_D_rise_base metastability 1 4 101.000}\
    {leakage leakage 1 1 0.250}}

test costs-measure-2 {point_transients is read where result.tcl has it} -body {
    lassign [costs_test::tree] runs cpu
    set analyses [::isotau::costs::measure $runs $cpu]
    list [dict get $analyses setup_CLK_D_rise points] [dict get $analyses hold_CLK_D_fall points]
} -result {{1 1 2 1 1 2 1 1 2} {}}

test costs-measure-3 {a CPU line whose folder has no run.log fails naming it} -body {
    lassign [costs_test::tree] runs cpu
    file delete [file join $runs setup_CLK_D_rise run.log]
    costs_test::failure {::isotau::costs::measure $runs $cpu}
} -match glob -result {CPU log *cpu.log line 1: missing run.log in */runs/setup_CLK_D_rise}

test costs-measure-4 {a CPU log line that does not parse fails naming it} -body {
    lassign [costs_test::tree] runs cpu
    set channel [open $cpu a]
    puts $channel "$runs/pulse_CLK_high\t0\t0m1.500s\t0.1"
    close $channel
    costs_test::failure {::isotau::costs::measure $runs $cpu}
} -match glob -result "CPU log *cpu.log line 7 does not parse: '*/runs/pulse_CLK_high\t0\t0m1.500s\t0.1'"

test costs-measure-5 {a run.log without a CPU line fails naming its folder} -body {
    lassign [costs_test::tree] runs cpu
    costs_test::drop_line $cpu *hold_CLK_D_fall*
    costs_test::failure {::isotau::costs::measure $runs $cpu}
} -match glob -result {*/runs/hold_CLK_D_fall has a run.log but no line in the CPU log *cpu.log}

test costs-measure-6 {an ngspice run that exited non-zero fails} -body {
    lassign [costs_test::tree] runs cpu
    costs_test::write $cpu [string map [list "dense\t0\t" "dense\t1\t"] [costs_test::contents $cpu]]
    costs_test::failure {::isotau::costs::measure $runs $cpu}
} -match glob -result {CPU log *cpu.log line 4: ngspice exited 1 in */runs/delay_CLK_Q_rise/dense}

test costs-measure-7 {a second run in one folder fails, its first run.log being gone} -body {
    lassign [costs_test::tree] runs cpu
    set channel [open $cpu a]
    puts $channel "$runs/leakage/op\t0\t0.25\t0.0"
    close $channel
    costs_test::failure {::isotau::costs::measure $runs $cpu}
} -match glob -result {CPU log *cpu.log line 7: a second ngspice run in */runs/leakage/op*}

test costs-measure-8 {ngspice run outside the cell's runs fails} -body {
    lassign [costs_test::tree] runs cpu
    set outside [file join [file dirname $runs] elsewhere]
    costs_test::write [file join $outside run.log] "No. of Data Rows : 1\n"
    set channel [open $cpu a]
    puts $channel "$outside\t0\t1.0\t0.0"
    close $channel
    costs_test::failure {::isotau::costs::measure $runs $cpu}
} -match glob -result {CPU log *cpu.log line 7: ngspice ran in */elsewhere, outside */runs}

test costs-measure-9 {a missing CPU log fails} -body {
    lassign [costs_test::tree] runs cpu
    file delete $cpu
    costs_test::failure {::isotau::costs::measure $runs $cpu}
} -match glob -result {no CPU log *cpu.log}

test costs-measure-10 {point_transients of the wrong length fails} -body {
    lassign [costs_test::tree] runs cpu
    set result [file join $runs setup_CLK_D_rise result.tcl]
    costs_test::write $result [string map {{point_transients {1 1 2 1 1 2 1 1 2}} {point_transients {1 1 2 1 1 2 1 1}}} \
        [costs_test::contents $result]]
    costs_test::failure {::isotau::costs::measure $runs $cpu}
} -match glob -result {point_transients in */setup_CLK_D_rise/result.tcl holds 8 numbers, not 9}

test costs-measure-11 {a constraint table without result.tcl fails} -body {
    lassign [costs_test::tree] runs cpu
    file delete [file join $runs hold_CLK_D_fall result.tcl]
    costs_test::failure {::isotau::costs::measure $runs $cpu}
} -match glob -result {missing result.tcl: */hold_CLK_D_fall/result.tcl}

# TOTALS
test costs-totals-1 {totals and the all-but-metastability total against hand sums} -body {
    lassign [costs_test::tree] runs cpu
    set totals [::isotau::costs::totals [::isotau::costs::measure $runs $cpu]]
    list [dict get $totals all runs] [dict get $totals all transients] \
        [format %.3f [dict get $totals all seconds]] [format %.4f [dict get $totals all minutes]] \
        [dict get $totals base runs] [dict get $totals base transients] \
        [format %.3f [dict get $totals base seconds]] [format %.4f [dict get $totals base minutes]]
} -result {6 39 194.750 3.2458 5 35 93.750 1.5625}

test costs-totals-2 {sums by kind} -body {
    lassign [costs_test::tree] runs cpu
    set totals [::isotau::costs::totals [::isotau::costs::measure $runs $cpu]]
    lmap kind {delay constraint metastability leakage pulse} {
        set data [dict get $totals kinds $kind]
        list $kind [dict get $data analyses] [dict get $data runs] [dict get $data transients] \
            [format %.3f [dict get $data seconds]]
    }
} -result {{delay 1 2 7 22.000} {constraint 2 2 27 71.500} {metastability 1 1 4 101.000}\
    {leakage 1 1 1 0.250} {pulse 0 0 0 0.000}}

test costs-totals-3 {transients a point: run.log counts over 9 points a table, point_transients where written} -body {
    lassign [costs_test::tree] runs cpu
    set constraint [dict get [::isotau::costs::totals [::isotau::costs::measure $runs $cpu]] constraint]
    list [dict get $constraint tables] [dict get $constraint transients] \
        [format %.4f [dict get $constraint per_point]] [dict get $constraint listed] \
        [format %.4f [dict get $constraint listed_mean]] [dict get $constraint listed_largest]
} -result {2 27 1.5000 setup_CLK_D_rise 1.3333 2}

test costs-totals-4 {the largest point count is found in either table order} -body {
    set low [dict create kind constraint runs 1 transients 18 seconds 1.0 points {2 2 2 2 3 2 2 2 1}]
    set high [dict create kind constraint runs 1 transients 20 seconds 1.0 points {2 2 2 2 2 2 5 2 1}]
    list [dict get [::isotau::costs::totals [dict create setup_a $low hold_b $high]] constraint listed_largest] \
        [dict get [::isotau::costs::totals [dict create setup_a $high hold_b $low]] constraint listed_largest] \
        [::isotau::costs::largest {3 7}] [::isotau::costs::largest {7 3}]
} -result {5 5 7 7}

test costs-totals-5 {no constraint table leaves transients a point undecided and fails} -body {
    set delay [dict create kind delay runs 1 transients 18 seconds 1.0 points {}]
    costs_test::failure {::isotau::costs::totals [dict create delay_CLK_Q_rise $delay]}
} -result {no constraint table was run, so there are no transients a point to give}

# TARGETS
test costs-target-1 {10.0 core-minutes without metastability meets the budget, 10.01 misses} -body {
    set inside [::isotau::costs::verdicts [::isotau::costs::totals [costs_test::analyses 600.0 27]]]
    set past [::isotau::costs::verdicts [::isotau::costs::totals [costs_test::analyses 600.6 27]]]
    list [dict get $inside budget value] [dict get $inside budget met] \
        [dict get $past budget value] [dict get $past budget met]
} -result {10.0 1 10.01 0}

test costs-target-2 {10.0 transients a point meets the target, 10.01 misses} -body {
    set inside [::isotau::costs::verdicts [::isotau::costs::totals [costs_test::analyses 60.0 90]]]
    list [dict get $inside points value] [dict get $inside points met] \
        [::isotau::costs::within 10.01 10.0] [::isotau::costs::within 10.0 10.0]
} -result {10.0 1 0 1}

test costs-target-3 {metastability is left out of the budget} -body {
    set verdicts [::isotau::costs::verdicts [::isotau::costs::totals [costs_test::analyses 540.0 27]]]
    list [dict get $verdicts budget value] [dict get $verdicts budget met]
} -result {9.0 1}

# REPORT
test costs-report-1 {first line names make bench and bin/bench} -body {
    set text [::isotau::costs::report [list [costs_test::run after abc1234 [costs_test::analyses 600.0 90]]]]
    lindex [split $text \n] 0
} -result {Generated by `make bench` (bin/bench) from the runs below; do not edit.}

test costs-report-2 {target lines say met and missed for each run} -body {
    set text [::isotau::costs::report [list \
        [costs_test::run before abc1234 [costs_test::analyses 600.6 91]] \
        [costs_test::run after "def5678 with local changes" [costs_test::analyses 600.0 90]]]]
    list [costs_test::line_of $text "- Budget of"] [costs_test::line_of $text "- At most"]
} -result {{- Budget of 10 core-minutes for dfxtp_1 at tt without metastability: before (abc1234) 10.01 core-minutes, missed; after (def5678 with local changes) 10.00 core-minutes, met.} {- At most 10 transients a constraint table point on average: before (abc1234) 10.11, missed; after (def5678 with local changes) 10.00, met.}}

test costs-report-3 {the comparison gives before, after and their ratio} -body {
    set text [::isotau::costs::report [list \
        [costs_test::run before abc1234 [costs_test::analyses 1200.0 180] 1000.0] \
        [costs_test::run after def5678 [costs_test::analyses 600.0 90] 500.0]]]
    list [costs_test::line_of $text "| core-seconds without metastability |"] \
        [costs_test::line_of $text "| wall time of make (s) |"]
} -result {{| core-seconds without metastability | 1200.0 | 600.0 | 0.50 |} {| wall time of make (s) | 1000 | 500 | 0.50 |}}

test costs-report-4 {without a before run there is no comparison} -body {
    set text [::isotau::costs::report [list [costs_test::run after abc1234 [costs_test::analyses 600.0 90]]]]
    list [string match "*## Comparison*" $text] [string match "*BENCH_BEFORE=none*" $text] \
        [costs_test::line_of $text "- Budget of"]
} -result {0 1 {- Budget of 10 core-minutes for dfxtp_1 at tt without metastability: after (abc1234) 10.00 core-minutes, met.}}

test costs-report-5 {the fake tree's tables carry its sums} -body {
    lassign [costs_test::tree] runs cpu
    set text [::isotau::costs::report [list [costs_test::run after abc1234 [::isotau::costs::measure $runs $cpu]]]]
    list [costs_test::line_of $text "| delay_CLK_Q_rise |"] [costs_test::line_of $text "| all but metastability |"] \
        [costs_test::line_of $text "| setup_CLK_D_rise | 12 |"] [costs_test::line_of $text "| hold_CLK_D_fall | 15 |"] \
        [costs_test::line_of $text "| all constraint tables |"]
} -result {{| delay_CLK_Q_rise | delay | 2 | 7 | 22.0 |} {| all but metastability |  | 5 | 35 | 93.8 |}\
    {| setup_CLK_D_rise | 12 | 1.33 | 1.33 | 2 |} {| hold_CLK_D_fall | 15 | 1.67 | not written | not written |}\
    {| all constraint tables | 27 | 1.50 | 1.33 | 2 |}}

test costs-report-6 {a run missing a figure writes no report} -body {
    set run [dict remove [costs_test::run after abc1234 [costs_test::analyses 600.0 90]] wall]
    costs_test::failure {::isotau::costs::report [list $run]}
} -result {run after has no wall}

# WRAPPER
# A stand-in for ngspice that prints, burns a little CPU, sleeps and exits 3.
# The logged CPU time must be that work, not the second of sleep.
test costs-wrapper-1 {the wrapper keeps streams, folder and status and logs CPU time} -constraints unix -body {
    set folder [file join $costs_test::work wrapper]
    set real [file join $folder real ngspice]
    set log [file join $folder cpu.log]
    set run [file join $folder run]
    costs_test::write $real "#!/usr/bin/env bash\nif \[\[ \$1 == -v \]\]; then echo 'ngspice-45 fake'; exit 0; fi\necho \"out \$* \$(cat)\"\necho err >&2\ni=0; while ((i < 50000)); do ((i++)); done\nsleep 1\nexit 3\n"
    file attributes $real -permissions 0755
    costs_test::write [file join $folder ngspice] [::isotau::costs::wrapper $real $log]
    file attributes [file join $folder ngspice] -permissions 0755
    file mkdir $run
    set version [exec [file join $folder ngspice] -v]
    set failed [catch {exec env -C $run [file join $folder ngspice] -b deck.sp << input 2> [file join $folder err]} output options]
    set lines [split [string trimright [costs_test::contents $log] \n] \n]
    lassign [split [lindex $lines 0] \t] where status user system
    list $version [lindex [split $output \n] 0] [lindex [dict get $options -errorcode] 2] [costs_test::contents [file join $folder err]] \
        [llength $lines] [expr {$where eq [file normalize $run]}] $status \
        [expr {$user > 0.0 && $user + $system < 0.9}] \
        [dict get [::isotau::costs::read_cpu $log] [file normalize $run] status]
} -cleanup {
    file delete -force [file join $costs_test::work wrapper]
} -result {{ngspice-45 fake} {out -b deck.sp input} 3 {err
} 1 1 3 1 3}

# LIBERTY PARSE
# Both readers on a small Liberty file of ours; the bench reads the kit's.
namespace eval costs_test {
    variable liberty [file join $::root tests cases arcset_kit.lib]

    # Fake sta, first on PATH, that prints LINE for a read.
    proc fake_sta {name line} {
        variable work
        set folder [file join $work fake_sta_$name]
        write [file join $folder sta] "#!/bin/sh\nif \[ \"\$1\" = -version \]; then echo fake; exit 0; fi\necho '$line'\n"
        file attributes [file join $folder sta] -permissions 0755
        return $folder
    }

    proc with_path {path script} {
        set saved $::env(PATH)
        set ::env(PATH) $path
        try {
            uplevel 1 $script
        } finally {
            set ::env(PATH) $saved
            unset -nocomplain ::auto_execs(sta)
        }
    }

    proc figure {} {
        dict create file /kit/x.lib bytes 100 cells 7 repeats 3 \
            readers {isotau {cells {7 7 7} wall {5.4 5.2 5.9} cpu {5.3 5.1 5.8}}
                     opensta {cells {7 7 7} wall {0.9 0.8 0.8} cpu {0.8 0.8 0.7}}} \
            load_before {7.11 2.99 1.17} load_after {6.50 3.10 1.20} sta_version 3.1.0 tcl_version 8.6.16 \
            described "tree of commit abc1234 with local changes" run_date 2000-01-02 cores 8 \
            command "tclsh bin/bench -parse"
    }
}

test costs-parse-1 {both readers give a well-formed figure line with the cell count} -body {
    set figure [::isotau::costs::parse_bench $costs_test::liberty [file join $costs_test::work parse] 1]
    set line [::isotau::costs::parse_line $figure]
    list [dict get $figure cells] [regexp {^Liberty parse of arcset_kit\.lib \(7 cells, medians of 1\): isotau [0-9]+\.[0-9]{2} CPU-s, [0-9]+\.[0-9]{2} s wall; OpenSTA [0-9]+\.[0-9]{2} CPU-s, [0-9]+\.[0-9]{2} s wall; isotau / OpenSTA ([0-9]+\.[0-9]{2}|none \(OpenSTA 0 s\)) in CPU time$} $line]
} -result {7 1}
test costs-parse-2 {sta missing from PATH fails naming it} -body {
    set empty [file join $costs_test::work empty_path]
    file mkdir $empty
    costs_test::with_path $empty {
        costs_test::failure {::isotau::costs::parse_bench $costs_test::liberty [file join $costs_test::work parse] 1}
    }
} -result {sta not found on PATH, so the Liberty parse has no figure for it}
test costs-parse-3 {a missing Liberty file fails naming it} -body {
    costs_test::failure {::isotau::costs::parse_bench [file join $costs_test::work nokit.lib] [file join $costs_test::work parse] 1}
} -match glob -result {Liberty file */nokit.lib is missing or unreadable}
test costs-parse-4 {a garbled Liberty file fails} -body {
    costs_test::failure {::isotau::costs::parse_bench [file join $::root tests cases arcset_kit_garbled.lib] \
        [file join $costs_test::work parse] 1}
} -match glob -result {isotau failed to read */arcset_kit_garbled.lib:*}
test costs-parse-5 {a figure line that does not parse fails} -body {
    costs_test::with_path [costs_test::fake_sta garbled {parse opensta seven 1 1}]:$env(PATH) {
        costs_test::failure {::isotau::costs::parse_bench $costs_test::liberty [file join $costs_test::work parse] 1}
    }
} -result {opensta parse line 'parse opensta seven 1 1' does not parse}
test costs-parse-6 {a reader that prints no figure line fails} -body {
    costs_test::with_path [costs_test::fake_sta silent {read}]:$env(PATH) {
        costs_test::failure {::isotau::costs::parse_bench $costs_test::liberty [file join $costs_test::work parse] 1}
    }
} -match glob -result {opensta printed 0 parse lines for *, not 1: read}
test costs-parse-7 {readers that count different cells fail} -body {
    costs_test::with_path [costs_test::fake_sta six {parse opensta 6 10 1}]:$env(PATH) {
        costs_test::failure {::isotau::costs::parse_bench $costs_test::liberty [file join $costs_test::work parse] 1}
    }
} -match glob -result {the readers found different numbers of cells in * (6, 7)}
test costs-parse-8 {no repeat is not a count} -body {
    costs_test::failure {::isotau::costs::parse_bench $costs_test::liberty [file join $costs_test::work parse] 0}
} -result {'0' reads of each reader is not a count}

test costs-median-1 {report median: the middle value in either order} -body {
    list [::isotau::report::median {3 1 2}] [::isotau::report::median {1 2 3}] [::isotau::report::median {2 3 1}]
} -result {2 2 2}
test costs-median-2 {report median: an even count gives the mean of the middle two in either order} -body {
    list [::isotau::report::median {4 1}] [::isotau::report::median {1 4}]
} -result {2.5 2.5}
test costs-median-3 {report median: no value fails} -body {
    costs_test::failure {::isotau::report::median {}}
} -result {report: median of no values}

test costs-parse-section-1 {the section gives medians, their ratio, tree and load} -body {
    set text [::isotau::costs::parse_section [costs_test::figure]]
    list [lindex [split $text \n] 0] \
        [regexp -line {^\| isotau::liberty::parse \| 7 \| 5\.30 \| 5\.40 \| 5\.30, 5\.10, 5\.80 \|$} $text] \
        [regexp -line {^\| OpenSTA read_liberty \| 7 \| 0\.80 \| 0\.80 \| 0\.80, 0\.80, 0\.70 \|$} $text] \
        [regexp -line {^\| isotau / OpenSTA \|  \| 6\.62 \| 6\.75 \|  \|$} $text] \
        [regexp -line {^\| ran on \| tree of commit abc1234 with local changes \|$} $text] \
        [regexp -line {^\| load average before \(1, 5, 15 min\) \| 7\.11, 2\.99, 1\.17 \|$} $text]
} -result {{## Liberty parse} 1 1 1 1 1}
test costs-parse-section-2 {a figure without its tree writes no section} -body {
    costs_test::failure {::isotau::costs::parse_section [dict remove [costs_test::figure] described]}
} -result {Liberty parse figure has no described}
test costs-parse-section-3 {the section replaces the old one and keeps the next} -body {
    ::isotau::costs::replace_section "head\n\n## Liberty parse\n\nold\n\n## Next\n\nkept\n" "## Liberty parse\n\nnew\n\n"
} -result "head\n\n## Liberty parse\n\nnew\n\n## Next\n\nkept\n"
test costs-parse-section-4 {a report without the section gets it at the end} -body {
    list [::isotau::costs::replace_section "head\n\nlast.\n\n" "## Liberty parse\n\nnew\n\n"] \
        [::isotau::costs::replace_section "head\n\nlast.\n" "## Liberty parse\n\nnew\n\n"]
} -result [list "head\n\nlast.\n\n## Liberty parse\n\nnew\n\n" "head\n\nlast.\n\n## Liberty parse\n\nnew\n\n"]
test costs-parse-section-5 {the full report ends with the parse section} -body {
    lassign [costs_test::tree] runs cpu
    set text [::isotau::costs::report [list [costs_test::run after abc [::isotau::costs::measure $runs $cpu]]] \
        [costs_test::figure]]
    expr {[string first "\n## Liberty parse\n" $text] > [string first "\n## After: abc\n" $text]}
} -result 1

file delete -force $costs_test::work
cleanupTests
