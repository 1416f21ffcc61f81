package require Tcl 8.6
package require csv
package provide isotau::report 1.0

namespace eval ::isotau::report {
    namespace export median clock_to_q gate
    variable columns {cell arc timing_type table index own_ps kit_ps}
}

proc ::isotau::report::median {values} {
    set count [llength $values]
    if {$count == 0} {
        error "report: median of no values"
    }
    set sorted [lsort -real $values]
    set middle [expr {$count / 2}]
    if {$count % 2 == 1} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# CLOCK TO Q

# Per cell and edge: median of |own - kit| / kit in percent over the delay entries of
# rising_edge and falling_edge arcs, from signoff's models/reference.CORNER.csv
proc ::isotau::report::clock_to_q {file} {
    variable columns
    if {![file readable $file]} {
        error "report: cannot read $file"
    }
    set channel [open $file r]
    set lines [split [string trimright [read $channel] "\n"] "\n"]
    close $channel
    if {[llength $lines] == 0 || [string trim [lindex $lines 0]] eq ""} {
        error "report: $file is empty"
    }

    # COLUMNS
    set names [lmap name [::csv::split [string trimright [lindex $lines 0] "\r"]] {string trim $name}]
    set position {}
    foreach column $columns {
        set found [lsearch -exact -all $names $column]
        if {[llength $found] != 1} {
            error "report: $file line 1 has column $column [llength $found] times, not once"
        }
        dict set position $column [lindex $found 0]
    }

    # ROWS
    set cells {}
    set errors {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line "\r"]
        if {[string trim $line] eq ""} {
            error "report: $file line $number is empty"
        }
        if {[catch {::csv::split $line} fields] || [llength $fields] != [llength $names]} {
            error "report: $file line $number does not have the [llength $names] columns of the header"
        }
        set row {}
        foreach column $columns {
            dict set row $column [string trim [lindex $fields [dict get $position $column]]]
        }
        set cell [dict get $row cell]
        if {$cell eq ""} {
            error "report: $file line $number has no cell"
        }
        foreach column {own_ps kit_ps} {
            set value [dict get $row $column]
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "report: $file line $number $column '$value' is not a number"
            }
        }
        dict set cells $cell 1
        if {[dict get $row timing_type] ni {rising_edge falling_edge}} continue
        switch -- [dict get $row table] {
            cell_rise { set edge rise }
            cell_fall { set edge fall }
            default { continue }
        }
        set kit [dict get $row kit_ps]
        if {$kit <= 0} {
            error "report: $file line $number kit delay $kit ps is not positive"
        }
        dict lappend errors [list $cell $edge] [expr {100.0 * abs([dict get $row own_ps] - $kit) / $kit}]
    }
    if {[dict size $cells] == 0} {
        error "report: $file has no rows"
    }

    # MEDIANS
    set result {}
    foreach cell [lsort [dict keys $cells]] {
        foreach edge {rise fall} {
            if {![dict exists $errors [list $cell $edge]]} {
                error "report: $file has no clock to output $edge delay entries for $cell"
            }
            set values [dict get $errors [list $cell $edge]]
            dict set result $cell $edge [dict create median [median $values] count [llength $values]]
        }
    }
    return $result
}

# Print one line per cell and edge; error when any median is above LIMIT percent,
# or when a cell of CELLS has no entries in the file
proc ::isotau::report::gate {file limit {cells {}}} {
    if {![string is double -strict $limit] || $limit < 0} {
        error "report: limit '$limit' is not a percentage"
    }
    set medians [clock_to_q $file]
    foreach cell $cells {
        if {![dict exists $medians $cell]} {
            error "report: $file has no clock to output delay entries for $cell"
        }
    }
    set failed {}
    dict for {cell edges} $medians {
        dict for {edge figures} $edges {
            set median [dict get $figures median]
            set verdict pass
            if {$median > $limit} {
                set verdict FAIL
                lappend failed [list $cell $edge $median]
            }
            puts [format "%-4s %s %s clock to output median %.2f%% of %d entries (limit %s%%)" \
                $verdict $cell $edge $median [dict get $figures count] $limit]
        }
    }
    if {[llength $failed] > 0} {
        set failed [lsort -real -decreasing -index 2 $failed]
        set words [lmap entry $failed {format "%s %s %.2f%%" {*}$entry}]
        error "report: clock to output median above $limit% in $file: [join $words {, }]"
    }
    return $medians
}

# SIGNOFF SUMMARY

# A short Markdown summary of signoff's report.json: the verdict, the kit
# median figures, each check's status and the arcs items by status, and the
# clock-to-Q medians of the gate.
proc ::isotau::report::summary {json reference run {sides {}}} {
    package require json
    if {![file readable $json]} {
        error "report: cannot read $json"
    }
    set channel [open $json r]
    set text [read $channel]
    close $channel
    if {[catch {::json::json2dict $text} report]} {
        error "report: $json is not JSON: $report"
    }
    foreach key {verdict figures checks} {
        if {![dict exists $report $key]} {
            error "report: $json has no $key"
        }
    }
    if {![dict exists $report checks arcs items]} {
        error "report: $json has no arcs check"
    }

    set lines [list "# Sign-off summary" "" \
        "Generated by \`isotau summary\` from $json of $run." "" \
        "Verdict: SIGNOFF [dict get $report verdict]" "" \
        "| figure | value |" "|---|---|"]
    dict for {name value} [dict get $report figures] {
        lappend lines "| $name | $value |"
    }

    lappend lines "" "| check | status | items passed | items failed |" "|---|---|---|---|"
    dict for {name check} [dict get $report checks] {
        set passed 0
        set failed 0
        foreach item [dict get $check items] {
            if {[dict get $item status] eq "pass"} {
                incr passed
            } else {
                incr failed
            }
        }
        lappend lines "| $name | [dict get $check status] | $passed | $failed |"
    }

    lappend lines "" "Arcs items:" "" "| item | status | text |" "|---|---|---|"
    foreach item [dict get $report checks arcs items] {
        set text [string map {| /} [dict get $item text]]
        lappend lines "| [dict get $item name] | [dict get $item status] | $text |"
    }

    lappend lines "" "Clock-to-Q medians against the kit (gate 10%):" "" \
        "| cell | edge | median (%) | entries |" "|---|---|---|---|"
    dict for {cell edges} [clock_to_q $reference] {
        dict for {edge figures} $edges {
            lappend lines [format "| %s | %s | %.2f | %d |" $cell $edge \
                [dict get $figures median] [dict get $figures count]]
        }
    }
    if {[llength $sides] > 0} {
        lappend lines "" {*}[side_lines $sides]
    }
    return "[join $lines \n]\n"
}

# SIDE STATES
# One row a table whose arc has several side states. Each entry of SIDES is
# a dict: cell, analysis, unit (ps a library unit) and the side report of the
# result (screen, chosen, leads, confirm, full).
proc ::isotau::report::side_lines {sides} {
    set lines [list "Side states (the written state and its lead over each other state at the two screened corners):" "" \
        "| cell | table | written state | lead over (ps) | third point (ps) | run in full |" "|---|---|---|---|---|---|"]
    foreach entry $sides {
        foreach key {cell analysis unit report} {
            if {![dict exists $entry $key]} {
                error "report: side-state entry has no $key"
            }
        }
        set report [dict get $entry report]
        foreach key {chosen leads confirm full} {
            if {![dict exists $report $key]} {
                error "report: side report of [dict get $entry cell] [dict get $entry analysis] has no $key"
            }
        }
        set unit [dict get $entry unit]
        set leads {}
        dict for {side lead} [dict get $report leads] {
            lappend leads [format "%s %.1f" [State $side] [expr {$lead * $unit}]]
        }
        set confirm {}
        dict for {side value} [dict get $report confirm] {
            lappend confirm [format "%s %.1f" [State $side] [expr {$value * $unit}]]
        }
        if {[llength $confirm] == 0} {
            set confirm [list "none (every state ran in full)"]
        }
        lappend lines [format "| %s | %s | %s | %s | %s | %s |" [dict get $entry cell] [dict get $entry analysis] \
            [State [dict get $report chosen]] [join $leads ", "] [join $confirm ", "] \
            [join [lmap side [dict get $report full] {State $side}] ", "]]
    }
    return $lines
}

proc ::isotau::report::State {side} {
    join [lmap {pin level} $side {string cat $pin=$level}] " "
}

# UNSEEN METASTABILITY POINTS
# tau and Tw are read back from the written library and converted with its own
# time unit; every unseen point inside the fit range or past its deep end must
# agree with its direct run. A refused fit passes only where signoff/pending
# lists it.
# The check never writes to the pending list.
proc ::isotau::report::meta_check {library cell meta sweeps pending} {
    package require isotau::fit
    package require isotau::liberty
    set corner [dict get $meta corner]
    set pin [dict get $meta pin]
    set type [dict get $meta timing_type]
    set head "$cell $corner $pin"
    set lines {}
    set misses {}

    # WRITTEN ATTRIBUTES
    set scale [::isotau::liberty::unit_scale [::isotau::liberty::attribute [::isotau::liberty::header $library] time_unit] time]
    set groups {}
    foreach group [::isotau::liberty::tables $library $cell] {
        if {[dict get $group pin] eq $pin && [dict get $group related_pin] eq [dict get $meta related_pin]
                && [dict get $group timing_type] eq $type} {
            lappend groups $group
        }
    }
    if {[llength $groups] != 1} {
        error "$library has [llength $groups] $type groups of $cell pin $pin, not one"
    }
    set written {}
    if {[dict exists [lindex $groups 0] attributes]} {
        set written [dict get [lindex $groups 0] attributes]
    }
    set names {}
    foreach direction {rise fall} {
        lappend names metastability_tau_$direction metastability_window_$direction
    }
    set present {}
    set absent {}
    foreach name $names {
        if {[dict exists $written $name]} {
            lappend present $name
        } else {
            lappend absent $name
        }
    }

    # REFUSED FIT
    if {[dict get $meta refused] ne ""} {
        if {[llength $present] > 0} {
            error "$head: the fit is refused, yet $library writes [join $present {, }]"
        }
        set key "isotau:metastability:$cell/$corner"
        if {![pending_listed $pending $key]} {
            error "$head: the fit is refused ([dict get $meta refused]) and $pending has no row $key"
        }
        lappend lines "$head: fit refused and listed on $pending as $key: [dict get $meta refused]"
        return [dict create lines $lines misses {} worst {}]
    }
    if {[llength $present] != [llength $names]} {
        error "$head: $library lacks [join $absent {, }]"
    }

    # EACH DIRECTION
    set worst {}
    foreach direction {rise fall} {
        set tau [expr {[dict get $written metastability_tau_$direction] * $scale}]
        set Tw [expr {[dict get $written metastability_window_$direction] * $scale}]
        set entry [dict get $meta directions $direction]
        set fit [dict get $entry fit]
        if {![dict exists $sweeps $direction]} {
            error "$head $direction: no sweep with unseen runs"
        }
        set judged [::isotau::fit::unseen $fit [dict get $sweeps $direction unseen] $tau $Tw]
        if {[dict get $judged past] == 0} {
            error "$head $direction: no unseen run lies past the last fitted k [dict get $fit last], so the deep end is not judged"
        }
        lappend lines [format "%s %s: tau %.4f ps and Tw %.5g ns read from %s, fit range k %s to %s" \
            $head $direction [expr {$tau * 1e12}] [expr {$Tw * 1e9}] [file tail $library] \
            [dict get $fit first] [dict get $fit last]]
        lappend lines [format "  %-6s %-12s %-12s %-9s %-9s %s" k "direct (ps)" "model (ps)" "error" "limit" verdict]
        set before {}
        foreach row [dict get $judged rows] {
            if {[dict get $row place] eq "before"} {
                lappend before [dict get $row k]
                continue
            }
            set verdict [expr {[dict get $row pass] ? "pass" : "MISS"}]
            lappend lines [format "  %-6s %-12.2f %-12.2f %+8.3f%% %8.2f ps %s" [dict get $row k] \
                [expr {[dict get $row tcq] * 1e12}] [expr {[dict get $row predicted] * 1e12}] \
                [dict get $row error_pct] [expr {[dict get $row limit] * 1e12}] $verdict]
            if {![dict get $row pass]} {
                lappend misses [format "unseen point k %s of %s %s: direct %.2f ps, model %.2f ps, error %+.3f%% (limit 5%% or 2 ps)" \
                    [dict get $row k] $head $direction [expr {[dict get $row tcq] * 1e12}] \
                    [expr {[dict get $row predicted] * 1e12}] [dict get $row error_pct]]
            }
        }
        lappend lines "  judged: every point past the first fitted k [dict get $fit first], beyond the last fitted k [dict get $fit last] too; not judged: k [join $before {, }]"
        set moves [dict get $entry moves]
        lappend lines [format "  convergence: tau moves %+.3f%% with the step halved, %+.3f%% with reltol ten times tighter" \
            [dict get $moves step move_pct] [dict get $moves reltol move_pct]]
        set row [dict get $judged worst]
        set ratio [expr {abs([dict get $row error]) / [dict get $row limit]}]
        if {$worst eq "" || $ratio > [dict get $worst ratio]} {
            set worst [dict merge $row [dict create ratio $ratio direction $direction]]
        }
    }
    lappend lines [format "worst of the unseen runs of %s: k %s %s, error %+.3f%%, %.2f of its limit" $head \
        [dict get $worst k] [dict get $worst direction] [dict get $worst error_pct] [dict get $worst ratio]]
    dict create lines $lines misses $misses worst $worst
}

# Whether FILE has a row of exactly KEY
# A refused back-edge fit (REFUSALS, {direction reason ...}) leaves the cell
# without an MTBF figure, which is allowed only while PENDING lists
# isotau:mtbf:CELL. Returns the sentence for the report.
proc ::isotau::report::mtbf_refused {pending cell corner refusals} {
    if {[dict size $refusals] == 0} {
        error "report: no refused back-edge fit of $cell to report"
    }
    set reasons [lmap {direction reason} $refusals {string cat "$direction: $reason"}]
    if {![pending_listed $pending isotau:mtbf:$cell]} {
        error "$cell at $corner: the back-edge fit is refused ([join $reasons {; }]), and signoff/pending does not list isotau:mtbf:$cell"
    }
    return "the back-edge fit is refused ([join $reasons {; }]), so no MTBF is reported; signoff/pending lists isotau:mtbf:$cell"
}

# Verdict of the MTBF window checks of CELL, FAILED the lines of those that
# miss: pass, or listed while PENDING names isotau:mtbf:CELL. A miss that is
# not listed fails, and so does a listed row under which every check passes.
proc ::isotau::report::mtbf_window_verdict {pending cell failed} {
    set listed [pending_listed $pending isotau:mtbf:$cell]
    if {[llength $failed] > 0 && !$listed} {
        error "[llength $failed] window or synchronizer checks fail:\n[join $failed \n]"
    }
    if {[llength $failed] == 0 && $listed} {
        error "signoff/pending lists isotau:mtbf:$cell, but every window and synchronizer check of $cell passes; drop the row"
    }
    expr {$listed ? "listed" : "pass"}
}

proc ::isotau::report::pending_listed {file key} {
    if {![file readable $file]} {
        error "cannot read the pending list $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[lindex [regexp -inline {^\S+} $line] 0] eq $key} {
            return 1
        }
    }
    return 0
}

# FIGURE TO DESIGN WITH
# The smaller of the two-piece model's MTBF and the formula's where both hold
# against their checks, else the one that holds. MODEL_MISSES are the misses
# of the model's window counts and synchronizer checks, FORMULA_MISSES those
# of the formula's synchronizer check.
proc ::isotau::report::mtbf_design {model_misses formula_misses} {
    set model [expr {[llength $model_misses] == 0}]
    set formula [expr {[llength $formula_misses] == 0}]
    if {$model && $formula} {
        return smaller
    }
    if {$model} {
        return model
    }
    if {$formula} {
        return formula
    }
    return none
}

# MTBF REPORT
# Markdown text of the MTBF report from the figures that `isotau mtbf`
# gathers; times in seconds, frequencies in hertz.
proc ::isotau::report::mtbf_text {figures} {
    package require isotau::mtbf
    set cell [dict get $figures cell]
    set corner [dict get $figures corner]
    set meta [dict get $figures meta]
    set pin [dict get $meta pin]
    set high [dict get [dict get $meta directions rise slave] t_knee]
    set lines {}
    lappend lines "# Metastability and MTBF of $cell at $corner" ""
    lappend lines "Generated by `isotau mtbf` (make mtbf) from the runs of [dict get $figures run]; the picture is [dict get $figures picture]." ""
    lappend lines [format "Every run drives CLK and %s with %.0f ps slews (20%% to 80%%) and loads Q with the %s pin capacitance of the written library, %.4g fF. t_cq runs from the clock's 50%% point to Q's last crossing of its resolved level, 10%% of the supply short of its new rail. The sweep holds the clock high to the end of the run; the back-edge sweep lets it fall %.3g ns after the capturing edge." \
        $pin [expr {[dict get $figures slew] * 1e12}] $pin [expr {[dict get $figures load] * 1e15}] [expr {$high * 1e9}]] ""

    # FITS
    lappend lines "## Fits" ""
    lappend lines "| data | tau (ps) | Tw (ns) | nominal t_cq (ps) | fitted k | points | local tau between fitted points (ps) | worst residual (ps) | tau move, step halved | tau move, reltol / 10 |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|"
    foreach direction {rise fall} {
        set entry [dict get $meta directions $direction]
        set fit [dict get $entry fit]
        set moves [dict get $entry moves]
        lassign [dict get $figures local $direction] least most
        lappend lines [format "| %s %s | %.3f | %.4f | %.1f | %s to %s | %d | %.1f to %.1f | %.2f | %+.3f%% | %+.3f%% |" $pin $direction \
            [expr {[dict get $figures models $direction tau_master] * 1e12}] \
            [expr {[dict get $figures windows $direction] * 1e9}] [expr {[dict get $entry nominal] * 1e12}] \
            [dict get $fit first] [dict get $fit last] [dict get $fit count] [expr {$least * 1e12}] [expr {$most * 1e12}] \
            [expr {[dict get $fit worst_residual] * 1e12}] [dict get $moves step move_pct] [dict get $moves reltol move_pct]]
    }
    lappend lines "" "The fit range starts where t_cq exceeds the nominal by 2 tau. Where the local tau still climbs across the range, tau comes out below the local slope of the tail and Tw above it."
    lappend lines "" "The slave piece is fitted on the back-edge sweep over the points at least the nominal clock to Q plus 2 tau past the knee." ""
    lappend lines "| data | clock high (ns) | slave tau (ps) | stall (ps) | fitted k | points |" "|---|---|---|---|---|---|"
    foreach direction {rise fall} {
        set slave [dict get $meta directions $direction slave]
        lappend lines [format "| %s %s | %.3g | %.3f | %+.1f | %s to %s | %d |" $pin $direction \
            [expr {[dict get $slave t_knee] * 1e9}] [expr {[dict get $slave tau_slave] * 1e12}] \
            [expr {[dict get $slave t_stall] * 1e12}] [dict get $slave first] [dict get $slave last] [dict get $slave count]]
    }
    lappend lines ""

    # WINDOW CHECK
    lappend lines "## Window check" ""
    lappend lines "A second simulation counts, on a grid of 80 offsets around the balance point (a twentieth of the predicted window apart), the offsets whose Q at the clock edge plus S still stands 10% of the supply or more from the rail where it settles, the level at which the runs read t_cq. The counted window must lie within a factor of 1.5 of Tw e^-E(S), with tau and Tw read back from the written library." ""
    lappend lines "| data | clock | S (ps) | predicted (s) | counted (s) | unresolved offsets | of which on the capture side | factor | verdict |"
    lappend lines "|---|---|---|---|---|---|---|---|---|"
    foreach check [dict get $figures checks] {
        set clock [expr {[dict get $check clock] eq "long" ? "held high" : [format "high %.3g ns" [expr {[dict get $check high] * 1e9}]]}]
        if {[dict get $check reason] ne ""} {
            lappend lines [format "| %s %s | %s | %.1f | %.4g | not counted: %s | | | | fail |" $pin [dict get $check direction] \
                $clock [expr {[dict get $check S] * 1e12}] [dict get $check predicted] [dict get $check reason]]
            continue
        }
        lappend lines [format "| %s %s | %s | %.1f | %.4g | %.4g | %d | %d | %.3f | %s |" $pin [dict get $check direction] \
            $clock [expr {[dict get $check S] * 1e12}] [dict get $check predicted] [dict get $check counted] \
            [dict get $check count] [dict get $check capture] [dict get $check factor] \
            [expr {[dict get $check pass] ? "pass" : "fail"}]]
    }
    lappend lines "" "The sweeps that give the model run on the capture side of the balance point. On the keep side Q can stand between levels at S too, most of all after the back edge, and those offsets are counted and judged with the rest." ""

    # SYNCHRONIZER CHECK
    lappend lines "## Synchronizer check" ""
    lappend lines [format "Two flops of the cell in series on one clock at 50%% duty, with the second flop's Q loaded by the %s pin capacitance, are simulated at two periods. At each period the window is the distance between the offset at which the first flop's own final state turns (no second clock edge) and the offset at which the second flop's sampled value turns, each bisected to 1e-22 s. The period over which the window shrinks by e must agree with the two-piece model's within %g%%, whose window is Tw e^-E(S) with S the period less the setup and the knee at half the period. The formula's period per e is its tau, which may exceed the synchronizer's by any amount, because that lowers its MTBF, and may fall short of it by no more than %g%%. Windows under %g s, or on both sides of the balance point, cannot be judged and count as a miss." \
        $pin $::isotau::mtbf::sync_limit_pct $::isotau::mtbf::sync_limit_pct $::isotau::mtbf::sync_floor] ""
    lappend lines "| data | periods (ns) | windows (s) | two-piece windows (s) | period per e of window (ps) | two-piece (ps) | error | verdict | formula (ps) | error | verdict |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|"
    foreach check [dict get $figures syncs] {
        if {[dict get $check reason] ne ""} {
            lappend lines "| $pin [dict get $check direction] | not judged: [dict get $check reason] | | | | | | fail | | | fail |"
            continue
        }
        set rows [dict get $check rows]
        set plain [dict get $check formula]
        lappend lines [format "| %s %s | %s | %s | %s | %.2f | %.2f | %+.2f%% | %s | %.2f | %+.2f%% | %s |" $pin [dict get $check direction] \
            [join [lmap row $rows {format %.4g [expr {[dict get $row period] * 1e9}]}] ", "] \
            [join [lmap row $rows {format %.3g [dict get $row window]}] ", "] \
            [join [lmap row $rows {format %.3g [dict get $row predicted]}] ", "] \
            [expr {[dict get $check measured] * 1e12}] [expr {[dict get $check predicted] * 1e12}] \
            [dict get $check error_pct] [expr {[dict get $check pass] ? "pass" : "fail"}] \
            [expr {[dict get $plain predicted] * 1e12}] [dict get $plain error_pct] \
            [expr {[dict get $plain safe] ? "pass" : "fail"}]]
    }
    lappend lines ""

    # MTBF
    lappend lines "## MTBF" ""
    lappend lines [format "MTBF = e^E / (Tw fc fd) with fd = fc / 10 and Tw = %.4g ns, the sum of the rise and fall windows. S = 1/fc minus the second flop's setup, %.1f ps (the larger of rise and fall at Q's transition into the %s pin), counted from the clock edge. At 50%% duty the clock falls at 1/(2 fc), so the two-piece model takes E = t_knee / tau + (S - t_knee - stall) / tau_slave with each direction's fits and the smaller exponent of the two directions. The specification's formula takes E = S / tau with the larger written tau. A third flop adds its own curve's gain between the fits' nominal t_cq (%.1f ps, the larger of rise and fall) and S." \
        [expr {[dict get $figures Tw] * 1e9}] [expr {[dict get $figures setup] * 1e12}] $pin [expr {[dict get $figures tcq] * 1e12}]] ""
    switch -- [dict get $figures design] {
        smaller {
            lappend lines "Both figures hold against their checks, so the smaller of the two is the one to design with." ""
        }
        model {
            lappend lines "The formula's tau is short of a synchronizer's period per e, so the two-piece model's figure is the one to design with." ""
        }
        formula {
            lappend lines "A window count or a synchronizer check of the two-piece model misses, so the figure to design with is the specification's formula with the written tau." ""
        }
        none {
            lappend lines "Both figures miss their checks, so neither is to be designed with." ""
        }
        default {
            error "report: figure to design with '[dict get $figures design]' is none of smaller, model, formula and none"
        }
    }
    lappend lines "| fc (MHz) | fd (MHz) | flops | S (ns) | exponent, two pieces | data | MTBF, two pieces (s) | exponent, formula | MTBF, formula (s) | to design with (s) | to design with (years) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|"
    foreach row [dict get $figures rows] {
        switch -- [dict get $figures design] {
            smaller { set design [expr {min([dict get $row mtbf], [dict get $row master_mtbf])}] }
            model { set design [dict get $row mtbf] }
            formula { set design [dict get $row master_mtbf] }
            none { set design "" }
        }
        if {$design eq ""} {
            set design none
            set years none
        } else {
            set years [format %.3g [expr {$design / (365.25 * 86400.0)}]]
            set design [format %.3g $design]
        }
        lappend lines [format "| %g | %g | %d | %.4f | %.2f | %s | %.3g | %.2f | %.3g | %s | %s |" [expr {[dict get $row fc] / 1e6}] \
            [expr {[dict get $row fd] / 1e6}] [dict get $row flops] [expr {[dict get $row S] * 1e9}] \
            [dict get $row exponent] [dict get $row direction] [dict get $row mtbf] \
            [dict get $row master_exponent] [dict get $row master_mtbf] $design $years]
    }
    lappend lines "" [format "The slave piece comes from one high time (%.3g ns) with no convergence rerun and is applied at the high times of the table. The window count tests the model at one S a direction and the synchronizer check at two periods near it." [expr {$high * 1e9}]]
    return "[join $lines \n]\n"
}
