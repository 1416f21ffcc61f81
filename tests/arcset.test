package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
if {[lsearch $auto_path [file join $root lib]] < 0} {
    lappend auto_path [file join $root lib]
}
package require isotau::arcset
package require isotau::spice

set cases [file join $root tests cases]
set library [file join $cases arcset_cells.lib]
set garbled_library [file join $cases arcset_garbled.lib]
set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set scratch [file join [temporaryDirectory] arcset]
file delete -force $scratch
file mkdir $scratch

set ff_arcs [::isotau::arcset::arc_file [file join $cases arcset_ff.arcs] ff_cell]
set latch_arcs [::isotau::arcset::arc_file [file join $cases arcset_latch.arcs] latch_cell]
set ff_kit [::isotau::arcset::shipped $library ff_cell]
set latch_kit [::isotau::arcset::shipped $library latch_cell]

proc arc {pin related type} {
    dict create pin $pin related_pin $related timing_type $type edges {} sides {{}}
}

# The ff_cell arc file with its arcs replaced by TRIPLES
proc ff_with {triples} {
    set arcs $::ff_arcs
    dict set arcs arcs [lmap triple $triples {arc {*}$triple}]
    ::isotau::arcset::discovered $arcs
}

# The arc file ARCS with its group replaced by GROUP
proc group_of {arcs group} {
    dict set arcs group $group
    ::isotau::arcset::discovered $arcs
}

# One short list per row: kind, pin, related pin, attribute, shipped, discovered
proc digest {rows} {
    lmap row $rows {
        list [dict get $row kind] [dict get $row pin] [dict get $row related_pin] \
            [dict get $row attribute] [dict get $row shipped] [dict get $row discovered]
    }
}

proc pending_file {name rows} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel [join $rows \n]
    close $channel
    return $path
}

set ff_triples {{CLK CLK min_pulse_width} {D CLK setup_rising} {D CLK hold_rising} {Q CLK rising_edge}}

# SHIPPED SIDE

test arcset-shipped-1 {flip-flop arcs and group, two rising_edge groups read once} -body {
    # 5 timing groups, two of them Q from CLK rising_edge, so 4 arcs
    list [dict get $ff_kit arcs] [dict get $ff_kit group]
} -result {{{CLK CLK min_pulse_width} {D CLK hold_rising} {D CLK setup_rising} {Q CLK rising_edge}} {type ff names {IQ IQ_N} clocked_on CLK next_state D}}

test arcset-shipped-2 {latch arcs and group} -body {
    list [dict get $latch_kit arcs] [dict get $latch_kit group]
} -result {{{D GATE_N hold_rising} {D GATE_N setup_rising} {GATE_N GATE_N min_pulse_width} {Q D combinational} {Q GATE_N falling_edge}} {type latch names {IQ IQ_N} data_in D enable !GATE_N}}

test arcset-shipped-3 {no timing_type is combinational, and two pins and two related pins give four arcs} -body {
    set plain [::isotau::arcset::shipped $library plain_cell]
    list [dict get $plain arcs] [dict get $plain group]
} -result {{{Y A combinational} {Y B combinational} {Z A combinational} {Z B combinational}} {type none}}

test arcset-shipped-4 {statetable group is read with its names} -body {
    dict get [::isotau::arcset::shipped $library gate_cell] group type
} -result statetable

test arcset-shipped-5 {garbled Liberty fails, naming the file and cell} -body {
    ::isotau::arcset::shipped $garbled_library ff_cell
} -returnCodes error -match glob -result "arcset: shipped Liberty of ff_cell: liberty: $garbled_library line * ends inside cell (ff_cell)*"

test arcset-shipped-6 {cell absent from the Liberty fails} -body {
    ::isotau::arcset::shipped $library dlxtn_cell
} -returnCodes error -result "arcset: shipped Liberty of dlxtn_cell: liberty: $library has no cell dlxtn_cell"

test arcset-shipped-7 {missing Liberty fails} -body {
    ::isotau::arcset::shipped [file join $cases no_such.lib] ff_cell
} -returnCodes error -match glob -result "arcset: shipped Liberty of ff_cell: liberty: cannot read *no_such.lib"

test arcset-shipped-8 {cell without a timing group fails} -body {
    ::isotau::arcset::shipped $library silent_cell
} -returnCodes error -result "arcset: $library cell silent_cell has no timing group"

test arcset-shipped-9 {timing group without related_pin fails} -body {
    ::isotau::arcset::shipped $library unrelated_cell
} -returnCodes error -match glob -result "arcset: $library cell unrelated_cell line *: timing group of pin Q has no related_pin"

test arcset-shipped-10 {two storage groups fail} -body {
    ::isotau::arcset::shipped $library two_groups_cell
} -returnCodes error -result "arcset: $library cell two_groups_cell has 2 storage groups (ff, latch), not one"

test arcset-shipped-11 {a group attribute given twice fails} -body {
    ::isotau::arcset::shipped $library twice_cell
} -returnCodes error -match glob -result "*twice_cell line *: ff has next_state twice"

test arcset-shipped-12 {kit dlxtn_1 has the latch arcs of the fragment} -body {
    set shipped [::isotau::arcset::shipped $kit sky130_fd_sc_hd__dlxtn_1]
    list [expr {[dict get $shipped arcs] eq [dict get $latch_kit arcs]}] [dict get $shipped group]
} -result {1 {type latch names {IQ IQ_N} data_in D enable !GATE_N}}

test arcset-shipped-13 {kit dfxtp_1 has the flip-flop arcs of the fragment} -body {
    set shipped [::isotau::arcset::shipped $kit sky130_fd_sc_hd__dfxtp_1]
    list [expr {[dict get $shipped arcs] eq [dict get $ff_kit arcs]}] [dict get $shipped group]
} -result {1 {type ff names {IQ IQ_N} clocked_on CLK next_state D}}

test arcset-shipped-14 {kit sdfbbp_1: the ff of its test_cell is not a second storage group} -body {
    # 23 distinct timing groups: 3 each under Q and Q_N, 5 each under RESET_B and SET_B,
    # 2 each under D, SCD and SCE, 1 under CLK
    set shipped [::isotau::arcset::shipped $kit sky130_fd_sc_hd__sdfbbp_1]
    list [llength [dict get $shipped arcs]] [dict get $shipped group]
} -result {23 {type ff names {IQ IQ_N} clear !RESET_B clear_preset_var1 H clear_preset_var2 L clocked_on CLK next_state {(D&!SCE) | (SCD&SCE)} preset !SET_B}}

# DISCOVERED SIDE

test arcset-discovered-1 {flip-flop arc file} -body {
    dict get [::isotau::arcset::discovered $ff_arcs] arcs
} -result {{CLK CLK min_pulse_width} {D CLK hold_rising} {D CLK setup_rising} {Q CLK rising_edge}}

test arcset-discovered-2 {garbled arc file fails, naming the file and cell} -body {
    ::isotau::arcset::arc_file [file join $cases arcset_garbled.arcs] ff_cell
} -returnCodes error -match glob -result "arcset: arc file of ff_cell: *arcset_garbled.arcs:*: unbalanced braces*"

test arcset-discovered-3 {missing arc file fails} -body {
    ::isotau::arcset::arc_file [file join $cases no_such.arcs] ff_cell
} -returnCodes error -match glob -result "arcset: arc file of ff_cell: *no_such.arcs: no such arc file"

test arcset-discovered-4 {arc file of another cell fails} -body {
    ::isotau::arcset::arc_file [file join $cases arcset_ff.arcs] latch_cell
} -returnCodes error -match glob -result "arcset: *arcset_ff.arcs holds cell ff_cell, not latch_cell"

test arcset-discovered-5 {arc without timing_type fails} -body {
    set arcs $ff_arcs
    dict set arcs arcs [list [arc Q CLK rising_edge] [dict create pin D related_pin CLK]]
    ::isotau::arcset::discovered $arcs
} -returnCodes error -result {arcset: discovered arcs of ff_cell: arc 1 has no timing_type}

test arcset-discovered-6 {no arcs fail} -body {
    ff_with {}
} -returnCodes error -result {arcset: discovered arcs of ff_cell: no arcs}

test arcset-discovered-7 {flip-flop kind with a latch group fails} -body {
    group_of $ff_arcs {type latch names {IQ IQ_N} enable CLK data_in D}
} -returnCodes error -result {arcset: discovered arcs of ff_cell: kind flip_flop with a latch group}

test arcset-discovered-8 {unknown kind fails} -body {
    set arcs $ff_arcs
    dict set arcs kind counter
    ::isotau::arcset::discovered $arcs
} -returnCodes error -result {arcset: discovered arcs of ff_cell: kind 'counter' is not flip_flop, latch or clock_gate}

# ARCS

test arcset-arcs-1 {equal sets give no rows} -body {
    ::isotau::arcset::compare ff_cell [ff_with $ff_triples] $ff_kit
} -result {}

test arcset-arcs-2 {a missing arc is reported} -body {
    digest [::isotau::arcset::compare ff_cell [ff_with [lrange $ff_triples 0 2]] $ff_kit]
} -result {{missing Q CLK {} rising_edge {}}}

test arcset-arcs-3 {an extra arc is reported} -body {
    set rows [::isotau::arcset::compare ff_cell [ff_with [concat $ff_triples {{CLK CLK min_period}}]] $ff_kit]
    list [digest $rows] [dict get [lindex $rows 0] text]
} -result {{{extra CLK CLK {} {} min_period}} {ff_cell: CLK->CLK min_period is discovered, not in the shipped Liberty}}

test arcset-arcs-4 {a changed timing_type is one row naming both types} -body {
    set rows [::isotau::arcset::compare ff_cell [ff_with [lreplace $ff_triples 3 3 {Q CLK falling_edge}]] $ff_kit]
    list [digest $rows] [dict get [lindex $rows 0] text]
} -result {{{timing_type Q CLK {} rising_edge falling_edge}} {ff_cell: CLK->Q is rising_edge in the shipped Liberty, falling_edge discovered}}

test arcset-arcs-5 {moved clock edge pairs setup with setup and hold with hold, in either order} -body {
    set moved {{CLK CLK min_pulse_width} {D CLK hold_falling} {D CLK setup_falling} {Q CLK rising_edge}}
    set first [digest [::isotau::arcset::compare ff_cell [ff_with $moved] $ff_kit]]
    set second [digest [::isotau::arcset::compare ff_cell [ff_with [lreverse $moved]] $ff_kit]]
    list [expr {$first eq $second}] $first
} -result {1 {{timing_type D CLK {} hold_rising hold_falling} {timing_type D CLK {} setup_rising setup_falling}}}

test arcset-arcs-6 {two types lost and one gained: the change keeps to its family, the other is missing} -body {
    # hold_rising sorts first, yet setup_falling pairs with setup_rising
    digest [::isotau::arcset::compare ff_cell [ff_with {{CLK CLK min_pulse_width} {D CLK setup_falling} {Q CLK rising_edge}}] $ff_kit]
} -result {{timing_type D CLK {} setup_rising setup_falling} {missing D CLK {} hold_rising {}}}

test arcset-arcs-7 {one type lost and two gained: one change and one extra} -body {
    digest [::isotau::arcset::compare ff_cell [ff_with [concat [lrange $ff_triples 0 2] {{Q CLK falling_edge} {Q CLK combinational}}]] $ff_kit]
} -result {{timing_type Q CLK {} rising_edge falling_edge} {extra Q CLK {} {} combinational}}

test arcset-arcs-8 {the same type from another related pin is a missing and an extra} -body {
    digest [::isotau::arcset::compare ff_cell [ff_with [lreplace $ff_triples 3 3 {Q D rising_edge}]] $ff_kit]
} -result {{missing Q CLK {} rising_edge {}} {extra Q D {} {} rising_edge}}

test arcset-arcs-9 {order of arcs does not matter} -body {
    list [::isotau::arcset::compare ff_cell [ff_with [lreverse $ff_triples]] $ff_kit] \
        [::isotau::arcset::compare ff_cell [ff_with [list {*}[lrange $ff_triples 2 3] {*}[lrange $ff_triples 0 1]]] $ff_kit]
} -result {{} {}}

test arcset-arcs-10 {duplicate discovered arcs count once} -body {
    set doubled [concat $ff_triples $ff_triples {{Q CLK rising_edge}}]
    list [::isotau::arcset::compare ff_cell [ff_with $doubled] $ff_kit] \
        [::isotau::arcset::counts [ff_with $doubled] $ff_kit]
} -result {{} {shipped 4 discovered 4}}

test arcset-arcs-11 {a latch with its opening edge wrong} -body {
    set arcs $latch_arcs
    dict set arcs arcs [lreplace [dict get $arcs arcs] 0 0 [arc Q GATE_N rising_edge]]
    digest [::isotau::arcset::compare latch_cell [::isotau::arcset::discovered $arcs] $latch_kit]
} -result {{timing_type Q GATE_N {} falling_edge rising_edge}}

test arcset-arcs-12 {sides of another cell fail} -body {
    ::isotau::arcset::compare latch_cell [ff_with $ff_triples] $latch_kit
} -returnCodes error -result {arcset: discovered side holds cell ff_cell, not latch_cell}

# GROUPS

test arcset-group-1 {next_state with postfix not, * and +, equal by truth table} -body {
    set shipped $ff_kit
    dict set shipped group next_state {(D&DE) | (IQ&!DE)}
    set discovered [group_of $ff_arcs {type ff names {IQ IQ_N} clocked_on CLK next_state {(DE*D)+(DE'*IQ)}}]
    ::isotau::arcset::compare ff_cell $discovered $shipped
} -result {}

test arcset-group-2 {next_state with terms swapped and a double not, equal} -body {
    set shipped $ff_kit
    dict set shipped group next_state {(D&DE) | (IQ&!DE)}
    set discovered [group_of $ff_arcs {type ff names {IQ IQ_N} clocked_on CLK next_state {(!DE&IQ) | (DE&!!D)}}]
    ::isotau::arcset::compare ff_cell $discovered $shipped
} -result {}

test arcset-group-3 {equal over the union of variables: D against D&(SCE|!SCE)} -body {
    set discovered [group_of $ff_arcs {type ff names {IQ IQ_N} clocked_on CLK next_state {D&(SCE|!SCE)}}]
    ::isotau::arcset::compare ff_cell $discovered $ff_kit
} -result {}

test arcset-group-4 {inverted next_state is a row with the first differing levels} -body {
    set rows [::isotau::arcset::compare ff_cell [group_of $ff_arcs {type ff names {IQ IQ_N} clocked_on CLK next_state !D}] $ff_kit]
    list [digest $rows] [dict get [lindex $rows 0] text]
} -result {{{function {} {} next_state D !D}} {ff_cell: ff next_state is "D" in the shipped Liberty, "!D" discovered (they differ at D=0)}}

test arcset-group-5 {inverted clock is a row} -body {
    digest [::isotau::arcset::compare ff_cell [group_of $ff_arcs {type ff names {IQ IQ_N} clocked_on !CLK next_state D}] $ff_kit]
} -result {{function {} {} clocked_on CLK !CLK}}

test arcset-group-6 {a clear on one side only is a row} -body {
    digest [::isotau::arcset::compare ff_cell [group_of $ff_arcs {type ff names {IQ IQ_N} clocked_on CLK next_state D clear !RESET_B}] $ff_kit]
} -result {{function {} {} clear {} !RESET_B}}

test arcset-group-7 {clear_preset_var1 compared as text} -body {
    set shipped $ff_kit
    dict set shipped group clear !RESET_B
    dict set shipped group preset !SET_B
    dict set shipped group clear_preset_var1 H
    dict set shipped group clear_preset_var2 L
    set discovered [group_of $ff_arcs {type ff names {IQ IQ_N} clocked_on CLK next_state D clear RESET_B' preset !SET_B clear_preset_var1 L clear_preset_var2 L}]
    digest [::isotau::arcset::compare ff_cell $discovered $shipped]
} -result {{function {} {} clear_preset_var1 H L}}

test arcset-group-8 {latch enable written differently, equal} -body {
    set discovered [group_of $latch_arcs {type latch names {IQ IQ_N} enable GATE_N' data_in (D)}]
    ::isotau::arcset::compare latch_cell $discovered $latch_kit
} -result {}

test arcset-group-9 {latch enable of the other phase is a row} -body {
    digest [::isotau::arcset::compare latch_cell [group_of $latch_arcs {type latch names {IQ IQ_N} enable GATE_N data_in D}] $latch_kit]
} -result {{function {} {} enable !GATE_N GATE_N}}

test arcset-group-10 {latch data_in that differs is a row} -body {
    digest [::isotau::arcset::compare latch_cell [group_of $latch_arcs {type latch names {IQ IQ_N} enable !GATE_N data_in !D}] $latch_kit]
} -result {{function {} {} data_in D !D}}

test arcset-group-11 {ff against latch is one group row, in either order} -body {
    set latch_shape $latch_kit
    dict set latch_shape cell ff_cell
    set ff_shape [::isotau::arcset::discovered $ff_arcs]
    set first [digest [::isotau::arcset::compare ff_cell $ff_shape $latch_shape]]
    set second [digest [::isotau::arcset::compare ff_cell $latch_shape $ff_kit]]
    # the arcs differ as well, so only the group and function rows are kept
    lmap rows [list $first $second] {lsearch -all -inline -regexp $rows {^(group|function) }}
} -result {{{group {} {} type latch ff}} {{group {} {} type ff latch}}}

test arcset-group-12 {statetable on both sides is a not-compared row} -body {
    set shipped [::isotau::arcset::shipped $library gate_cell]
    set discovered [dict create cell gate_cell source discovery arcs {{GCLK CLK combinational}} group [dict get $shipped group]]
    digest [::isotau::arcset::compare gate_cell $discovered $shipped]
} -result {{not_compared {} {} type statetable statetable}}

test arcset-group-13 {other state variable names alone are no row} -body {
    set shipped $ff_kit
    dict set shipped group next_state {(D&DE) | (IQ&!DE)}
    list [::isotau::arcset::compare ff_cell [group_of $ff_arcs {type ff names {IQ1 IQ1_N} clocked_on CLK next_state D}] $ff_kit] \
        [::isotau::arcset::compare ff_cell [group_of $ff_arcs {type ff names {IQ1 IQ1_N} clocked_on CLK next_state {(D&DE) | (IQ1&!DE)}}] $shipped]
} -result {{} {}}

test arcset-group-14 {a function that does not parse fails, naming the cell} -body {
    ::isotau::arcset::compare ff_cell [group_of $ff_arcs {type ff names {IQ IQ_N} clocked_on CLK next_state {D &}}] $ff_kit
} -returnCodes error -match glob -result {arcset: ff_cell ff next_state, discovered "D &": *}

test arcset-group-15 {12 variables are compared, 13 fail} -body {
    set twelve [join [lmap i {1 2 3 4 5 6 7 8 9 10 11} {string cat A$i}] |]
    set shipped $ff_kit
    dict set shipped group next_state "D|$twelve"
    set equal [::isotau::arcset::compare ff_cell [group_of $ff_arcs [list type ff names {IQ IQ_N} clocked_on CLK next_state "$twelve|D"]] $shipped]
    set failed [catch {::isotau::arcset::compare ff_cell [group_of $ff_arcs [list type ff names {IQ IQ_N} clocked_on CLK next_state "$twelve|D|A12"]] $shipped} message]
    list $equal $failed $message
} -result {{} 1 {arcset: ff_cell ff next_state: 13 variables, more than the 12 a truth table is built for}}

# STATE VARIABLES
# arcset_roles.lib names the complement IQN where discovery writes IQ_N, and
# some of its cells put the complement first. Liberty gives the roles by
# position, so the first variable is the stored bit whatever its name.
set roles_library [file join $cases arcset_roles.lib]
set edff_group {type ff names {IQ IQ_N} clocked_on CLK next_state {(D&DE) | (IQ&!DE)}}
set scan_group {type ff names {IQ IQ_N} clocked_on CLK next_state {(D&!SCE) | (SCD&SCE)}}
set roles_latch_group {type latch names {IQ IQ_N} enable !GATE_N data_in D}

# Rows of CELL of arcset_roles.lib against a discovered GROUP with the shipped arcs
proc roles_rows {cell group} {
    set shipped [::isotau::arcset::shipped $::roles_library $cell]
    set discovered [dict create cell $cell source discovery arcs [dict get $shipped arcs] group $group]
    set rows [::isotau::arcset::compare $cell $discovered $shipped]
    list [digest $rows] [lmap row $rows {dict get $row text}]
}

test arcset-roles-1 {ff variables (IQ IQN) against discovery's (IQ IQ_N) are equal} -body {
    list [dict get [::isotau::arcset::shipped $roles_library roles_ff] group names] \
        [roles_rows roles_ff {type ff names {IQ IQ_N} clocked_on CLK next_state D}]
} -result {{IQ IQN} {{} {}}}

test arcset-roles-2 {a next_state that feeds back the stored bit is equal under other complement names} -body {
    roles_rows roles_edff $edff_group
} -result {{} {}}

test arcset-roles-3 {feedback through the inverted complement equals feedback of the stored bit} -body {
    roles_rows roles_edff_complement $edff_group
} -result {{} {}}

test arcset-roles-4 {a next_state that differs is still a row, naming the stored bit} -body {
    roles_rows roles_edff_next $edff_group
} -result {{{function {} {} next_state D&DE {(D&DE) | (IQ&!DE)}}} {{roles_edff_next: ff next_state is "D&DE" in the shipped Liberty, "(D&DE) | (IQ&!DE)" discovered (they differ at D=0 DE=0 IQ=1)}}}

test arcset-roles-5 {complement listed first by name: the first variable is the stored bit, so feedback of it is equal} -body {
    list [dict get [::isotau::arcset::shipped $roles_library roles_edff_swapped] group names] \
        [roles_rows roles_edff_swapped $edff_group]
} -result {{IQN IQ} {{} {}}}

test arcset-roles-6 {complement listed first by name: feedback of the second variable is a row, though its name is IQ} -body {
    roles_rows roles_edff_swapped_complement $edff_group
} -result {{{function {} {} next_state {(D&DE) | (IQ&!DE)} {(D&DE) | (IQ&!DE)}}} {{roles_edff_swapped_complement: ff next_state is "(D&DE) | (IQ&!DE)" in the shipped Liberty, "(D&DE) | (IQ&!DE)" discovered (they differ at D=0 DE=0 IQN/IQ=0)}}}

test arcset-roles-7 {names swapped on either side give the same verdicts} -body {
    set straight $ff_kit
    dict set straight group next_state {(D&DE) | (IQ&!DE)}
    set inverted $ff_kit
    dict set inverted group next_state {(D&DE) | (!IQ&!DE)}
    set swapped {type ff names {IQN IQ} clocked_on CLK next_state {(D&DE) | (IQN&!DE)}}
    list [::isotau::arcset::compare ff_cell [group_of $ff_arcs $swapped] $straight] \
        [digest [::isotau::arcset::compare ff_cell [group_of $ff_arcs $swapped] $inverted]] \
        [lindex [roles_rows roles_edff_swapped $edff_group] 0] \
        [lindex [roles_rows roles_edff_swapped [dict replace $edff_group next_state {(D&DE) | (!IQ&!DE)}]] 0]
} -result {{} {{function {} {} next_state {(D&DE) | (!IQ&!DE)} {(D&DE) | (IQN&!DE)}}} {} {{function {} {} next_state {(D&DE) | (IQN&!DE)} {(D&DE) | (!IQ&!DE)}}}}

test arcset-roles-8 {latch variables (IQ IQN) are equal, and so are (IQN IQ) by role} -body {
    list [roles_rows roles_latch $roles_latch_group] [roles_rows roles_latch_swapped $roles_latch_group]
} -result {{{} {}} {{} {}}}

test arcset-roles-9 {a latch data_in that differs is still a row} -body {
    lindex [roles_rows roles_latch_data $roles_latch_group] 0
} -result {{function {} {} data_in !D D}}

test arcset-roles-10 {the stored bit counts toward the 12 variables of a truth table} -body {
    set ten [join [lmap i {1 2 3 4 5 6 7 8 9 10} {string cat A$i}] |]
    set shipped $ff_kit
    dict set shipped group next_state "D|$ten|IQ"
    set equal [::isotau::arcset::compare ff_cell [group_of $ff_arcs [list type ff names {IQ IQ_N} clocked_on CLK next_state "!IQ_N|$ten|D"]] $shipped]
    set failed [catch {::isotau::arcset::compare ff_cell [group_of $ff_arcs [list type ff names {IQ IQ_N} clocked_on CLK next_state "IQ|$ten|D|A11"]] $shipped} message]
    list $equal $failed $message
} -result {{} 1 {arcset: ff_cell ff next_state: 13 variables, more than the 12 a truth table is built for}}

test arcset-roles-11 {a statetable group is counted as not compared, with or without variables} -body {
    set shipped [::isotau::arcset::shipped $library gate_cell]
    set discovered [dict create cell gate_cell source discovery arcs {{GCLK CLK combinational}} group {type statetable}]
    list [dict get $shipped group names] [digest [::isotau::arcset::compare gate_cell $discovered $shipped]]
} -result {{{CLK GATE} M0} {{not_compared {} {} type statetable statetable}}}

# TEST_CELL
# A scan cell's test_cell holds a second ff group whose next_state is D. Only
# the cell-level group is compared, whichever comes first in the file.

test arcset-test-cell-1 {the cell-level ff group is read, before or after the test_cell} -body {
    lmap cell {roles_scan_before roles_scan_after} {
        set shipped [::isotau::arcset::shipped $roles_library $cell]
        list [dict get $shipped arcs] [dict get $shipped group next_state]
    }
} -result {{{{Q CLK rising_edge}} {(D&!SCE) | (SCD&SCE)}} {{{Q CLK rising_edge}} {(D&!SCE) | (SCD&SCE)}}}

test arcset-test-cell-2 {the scan function is equal, before or after the test_cell} -body {
    list [roles_rows roles_scan_before $scan_group] [roles_rows roles_scan_after $scan_group]
} -result {{{} {}} {{} {}}}

test arcset-test-cell-3 {next_state D, which only the test_cell holds, is a row, before or after the test_cell} -body {
    set plain [dict replace $scan_group next_state D]
    list [lindex [roles_rows roles_scan_before $plain] 1] [lindex [roles_rows roles_scan_after $plain] 1]
} -result {{{roles_scan_before: ff next_state is "(D&!SCE) | (SCD&SCE)" in the shipped Liberty, "D" discovered (they differ at D=0 SCD=1 SCE=1)}} {{roles_scan_after: ff next_state is "(D&!SCE) | (SCD&SCE)" in the shipped Liberty, "D" discovered (they differ at D=0 SCD=1 SCE=1)}}}

test arcset-test-cell-4 {an ff group inside test_cell alone is no storage group} -body {
    lindex [roles_rows roles_scan_test_cell_only $scan_group] 0
} -result {{group {} {} type none ff}}

test arcset-test-cell-5 {kit sdfbbp_1: the cell-level scan function is equal, and D alone is a row} -body {
    set shipped [::isotau::arcset::shipped $kit sky130_fd_sc_hd__sdfbbp_1]
    set group [dict replace [dict get $shipped group] names {IQ IQ_N}]
    set discovered [dict create cell sky130_fd_sc_hd__sdfbbp_1 source discovery arcs [dict get $shipped arcs] group $group]
    set equal [::isotau::arcset::compare sky130_fd_sc_hd__sdfbbp_1 $discovered $shipped]
    dict set discovered group next_state D
    list $equal [lmap row [::isotau::arcset::compare sky130_fd_sc_hd__sdfbbp_1 $discovered $shipped] {dict get $row attribute}]
} -result {{} next_state}

# GARBLED STATE VARIABLES

test arcset-roles-garbled-1 {an ff group with one variable fails, naming the line} -body {
    ::isotau::arcset::shipped $roles_library roles_one_variable
} -returnCodes error -match glob -result "arcset: $roles_library cell roles_one_variable line *: ff group has variables (IQ), not a stored bit and its complement"

test arcset-roles-garbled-2 {an ff group with one name for both variables fails} -body {
    ::isotau::arcset::shipped $roles_library roles_same_variable
} -returnCodes error -match glob -result "arcset: $roles_library cell roles_same_variable line *: ff group has variables (IQ, IQ), one name for both the stored bit and its complement"

test arcset-roles-garbled-3 {an ff group whose variables are one quoted string fails} -body {
    ::isotau::arcset::shipped $roles_library roles_spaced_variable
} -returnCodes error -match glob -result "arcset: $roles_library cell roles_spaced_variable line *: ff group has variables (IQ IQN), not a stored bit and its complement"

test arcset-roles-garbled-4 {a shipped next_state that does not parse fails, naming the cell} -body {
    roles_rows roles_open_function $edff_group
} -returnCodes error -result {arcset: roles_open_function ff next_state, shipped "(D&DE) | (IQ&!DE": function '(D&DE) | (IQ&!DE': unclosed parenthesis}

test arcset-roles-garbled-5 {discovered groups without two variable names fail} -body {
    set messages {}
    foreach names {{} IQ {IQ IQ} {IQ IQ_N IQ2} {IQ {}} {IQ 1Q}} {
        catch {::isotau::arcset::compare ff_cell [group_of $ff_arcs [list type ff names $names clocked_on CLK next_state D]] $ff_kit} message
        lappend messages $message
    }
    set latch [catch {::isotau::arcset::compare latch_cell [group_of $latch_arcs {type latch enable !GATE_N data_in D}] $latch_kit} message]
    lappend messages $latch $message
} -result {{arcset: ff_cell discovered ff group has variables (), not a stored bit and its complement} {arcset: ff_cell discovered ff group has variables (IQ), not a stored bit and its complement} {arcset: ff_cell discovered ff group has variables (IQ, IQ), one name for both the stored bit and its complement} {arcset: ff_cell discovered ff group has variables (IQ, IQ_N, IQ2), not a stored bit and its complement} {arcset: ff_cell discovered ff group has variables (IQ, ), and '' is not a variable name} {arcset: ff_cell discovered ff group has variables (IQ, 1Q), and '1Q' is not a variable name} 1 {arcset: latch_cell discovered latch group has variables (), not a stored bit and its complement}}

test arcset-roles-garbled-6 {a shipped group built without variables fails} -body {
    set shipped $ff_kit
    dict unset shipped group names
    ::isotau::arcset::compare ff_cell [::isotau::arcset::discovered $ff_arcs] $shipped
} -returnCodes error -result {arcset: ff_cell shipped ff group has variables (), not a stored bit and its complement}

# REPORT

test arcset-report-1 {equal cell says equal} -body {
    ::isotau::arcset::report {} [dict create ff_cell [::isotau::arcset::counts [ff_with $ff_triples] $ff_kit]] "commit abc1234"
} -result {Arc sets discovered by isotau against the shipped Liberty, commit abc1234
Arcs are compared by pin, related pin and timing_type, and the storage group by function.
1 cells, 0 rows

ff_cell    4 shipped arcs    4 discovered  equal
}

test arcset-report-2 {counts per cell and one line per row} -body {
    # ff_cell: 4 shipped; discovered 4 listed less Q rising_edge plus min_period and
    # Q falling_edge, so 5, with 1 timing_type and 1 extra row, 2 in all
    set discovered [ff_with [concat [lrange $ff_triples 0 2] {{CLK CLK min_period} {Q CLK falling_edge}}]]
    set rows [::isotau::arcset::compare ff_cell $discovered $ff_kit]
    set cells [dict create ff_cell [::isotau::arcset::counts $discovered $ff_kit] \
        latch_cell [::isotau::arcset::counts [::isotau::arcset::discovered $latch_arcs] $latch_kit]]
    ::isotau::arcset::report $rows $cells "commit abc1234"
} -result {Arc sets discovered by isotau against the shipped Liberty, commit abc1234
Arcs are compared by pin, related pin and timing_type, and the storage group by function.
2 cells, 2 rows

ff_cell       4 shipped arcs    5 discovered  2 rows (1 extra, 1 timing_type)
latch_cell    5 shipped arcs    5 discovered  equal

extra         ff_cell: CLK->CLK min_period is discovered, not in the shipped Liberty
timing_type   ff_cell: CLK->Q is rising_edge in the shipped Liberty, falling_edge discovered
}

test arcset-report-3 {a row of a cell not compared fails} -body {
    set rows [::isotau::arcset::compare ff_cell [ff_with [lrange $ff_triples 0 2]] $ff_kit]
    ::isotau::arcset::report $rows [dict create latch_cell {shipped 5 discovered 5}] run
} -returnCodes error -result {arcset: a row names ff_cell, which is not among the compared cells}

test arcset-report-4 {no cells fail} -body {
    ::isotau::arcset::report {} {} run
} -returnCodes error -result {arcset: report of no cells}

test arcset-report-5 {a cell without counts fails} -body {
    ::isotau::arcset::report {} {ff_cell {shipped 4}} run
} -returnCodes error -result {arcset: ff_cell has no counts of shipped and discovered arcs}

# PENDING LIST

set differing [::isotau::arcset::compare ff_cell [ff_with [lrange $ff_triples 0 2]] $ff_kit]
set both {ff_cell {shipped 4 discovered 3} latch_cell {shipped 5 discovered 5}}

test arcset-pending-1 {a differing cell that is listed passes} -body {
    ::isotau::arcset::pending_check $differing $both [pending_file listed {
        {isotau:arcset:ff_cell     Q rising_edge not found by discovery}}]
} -result [list "ff_cell: 1 rows, listed on [file join $scratch listed] as isotau:arcset:ff_cell" "latch_cell: equal"]

test arcset-pending-2 {a differing cell that is not listed fails with its first difference} -body {
    ::isotau::arcset::pending_check $differing $both [pending_file unlisted {
        {isotau:arcset                 not built yet}
        {isotau:arcset:latch_cell_2    another cell}}]
} -returnCodes error -result "arcset: ff_cell differs from the shipped Liberty and [file join $scratch unlisted] has no row isotau:arcset:ff_cell; first difference: ff_cell: CLK->Q rising_edge is in the shipped Liberty, not discovered"

test arcset-pending-3 {a listed cell that is now equal fails as stale} -body {
    ::isotau::arcset::pending_check $differing $both [pending_file stale {
        {isotau:arcset:ff_cell     Q rising_edge not found by discovery}
        {isotau:arcset:latch_cell  latch opening edge}}]
} -returnCodes error -result "arcset: latch_cell now equals the shipped Liberty, yet [file join $scratch stale] still lists isotau:arcset:latch_cell"

test arcset-pending-4 {a missing pending list fails} -body {
    ::isotau::arcset::pending_check {} $both [file join $scratch no_such_pending]
} -returnCodes error -result "cannot read the pending list [file join $scratch no_such_pending]"

# KIT
# arcset_kit.spice holds two flip-flops, a level shifter, a NAND, a latch
# with a reset, a plain latch, an inverter, a decap and a filler.
# arcset_kit.lib ships both flip-flops (kit_dff_odd with an extra
# min_period), the shifter and the NAND without a group, the reset latch,
# kit_ghost as a latch and kit_absent as a flip-flop without a subcircuit.
set kit_spice [file join $cases arcset_kit.spice]
set kit_liberty [file join $cases arcset_kit.lib]
set kit_run "commit abc1234, make arcset"

proc kit_result {} {
    global kit_cache
    if {![info exists kit_cache]} {
        set kit_cache [::isotau::arcset::kit $::kit_run $::kit_spice $::kit_liberty]
    }
    return $kit_cache
}

proc kit_rows {cell} {
    lmap row [dict get [kit_result] rows] {
        if {[dict get $row cell] ne $cell} continue
        list [dict get $row kind] [dict get $row text]
    }
}

# KIT XOR3
# The kit's xor3_1 gates a node through its own loop, which never holds a
# value. Its subcircuit is copied from the kit at test time into a scratch
# SPICE beside dfxtp_1 (found by discovery alone, so the kit is not empty),
# with one Liberty that ships no storage group for xor3_1 and one that
# claims a latch.
proc xor3_result {claim} {
    set kit [::isotau::inputs::kit_netlist]
    set channel [open $kit r]
    set text [read $channel]
    close $channel
    set subcircuits {}
    foreach cell {xor3_1 dfxtp_1} {
        if {![regexp -nocase "\n(\\.subckt sky130_fd_sc_hd__$cell .*?\n\\.ends\[^\n\]*)" $text -> subcircuit]} {
            error "no $cell in $kit"
        }
        lappend subcircuits $subcircuit
    }
    set folder [file join [::tcltest::temporaryDirectory] arcset_xor3]
    file mkdir $folder
    set spice [file join $folder xor3.spice]
    set channel [open $spice w]
    puts $channel "* xor3_1 and dfxtp_1 of the kit, copied at test time\n[join $subcircuits \n]"
    close $channel
    set group [expr {$claim ? "latch (\"IQ\", \"IQ_N\") { enable : \"A\"; data_in : \"B\"; }" : ""}]
    set liberty [file join $folder xor3.lib]
    set channel [open $liberty w]
    puts $channel "library (xor3_only) {\n    time_unit : \"1ns\";\n    cell (sky130_fd_sc_hd__xor3_1) {\n        $group\n        pin (X) {\n            direction : output;\n            timing () {\n                related_pin : \"A\";\n            }\n        }\n    }\n}"
    close $channel
    ::isotau::arcset::kit {xor3 test} $spice $liberty
}

test arcset-kit-1 {every class is counted} -body {
    dict get [kit_result] counts
} -result {scanned 9 found 6 equal 1 differing 1 stopped 1 discovery_only 1 liberty_only 2 unclocked 1 unheld 0}

test arcset-kit-2 {class of each cell found, and the found count is the sum of the classes} -body {
    set counts [dict get [kit_result] counts]
    set sum 0
    foreach class {equal differing stopped discovery_only liberty_only} {
        incr sum [dict get $counts $class]
    }
    list [dict map {cell figures} [dict get [kit_result] cells] {dict get $figures class}] \
        [expr {$sum == [dict get $counts found]}]
} -result {{kit_absent liberty_only kit_dff equal kit_dff_odd differing kit_dlrtp stopped kit_ghost liberty_only kit_latch discovery_only} 1}

test arcset-kit-3.1 {a loop that never holds a value is counted, not compared and not a stop} -setup {
    package require isotau::inputs
} -body {
    catch {xor3_result 0} result
    if {[catch {dict get $result counts} counts]} {
        return $result
    }
    list [dict get $counts unheld] [dict get $counts stopped] [dict keys [dict get $result unheld]] \
        [lmap row [dict get $result rows] {list [dict get $row cell] [dict get $row kind]}]
} -result {1 0 sky130_fd_sc_hd__xor3_1 {{sky130_fd_sc_hd__dfxtp_1 discovery_only}}}

test arcset-kit-3.2 {a Liberty that calls such a cell sequential gives a miss naming the loop} -body {
    set result [xor3_result 1]
    lmap row [dict get $result rows] {
        if {[dict get $row cell] ne "sky130_fd_sc_hd__xor3_1"} continue
        list [dict get $row kind] [string match "*a loop that never holds a value*" [dict get $row text]]
    }
} -result {{liberty_only 1}}

test arcset-kit-3 {the level shifter is a loop without a clocked element, not compared and not a stop} -body {
    list [dict get [kit_result] unclocked] [dict exists [dict get [kit_result] cells] kit_shifter] [kit_rows kit_shifter]
} -result {{kit_shifter {{x y}}} 0 {}}

test arcset-kit-4 {a combinational cell, a decap and a filler are scanned and not found} -body {
    set cells [dict get [kit_result] cells]
    lmap cell {kit_nand kit_decap kit_fill} {dict exists $cells $cell}
} -result {0 0 0}

test arcset-kit-5 {a discovery error is a stopped row naming the cell, its line and what discovery found} -body {
    kit_rows kit_dlrtp
} -result {{stopped {kit_dlrtp: discovery stops: arcset_kit.spice:83: the latch of kit_dlrtp does not follow its inputs while E is 1 ({D 0 R_B 0} gives X)}}}

test arcset-kit-6 {found only by discovery: a latch that the shipped Liberty does not hold} -body {
    kit_rows kit_latch
} -result {{discovery_only {kit_latch: discovery finds a latch on E with 5 arcs, the shipped Liberty has no cell}}}

test arcset-kit-7 {missed by discovery: a latch group on an inverter, and a flip-flop without a subcircuit} -body {
    concat [kit_rows kit_ghost] [kit_rows kit_absent]
} -result {{liberty_only {kit_ghost: the shipped Liberty has a storage group (latch), discovery finds no storage loop}} {liberty_only {kit_absent: the shipped Liberty has a storage group (ff), arcset_kit.spice has no subcircuit kit_absent}}}

test arcset-kit-8 {equal and differing cells are compared as one cell is} -body {
    list [kit_rows kit_dff] [kit_rows kit_dff_odd]
} -result {{} {{missing {kit_dff_odd: CLK->CLK min_period is in the shipped Liberty, not discovered}}}}

test arcset-kit-9 {a level shifter shipped with a latch group is missed by discovery, which names its loop} -setup {
    set text [::tcltest::viewFile $kit_liberty]
    set group "\n        latch (\"IQ\", \"IQ_N\") \{\n            enable : \"A\";\n            data_in : \"A\";\n        \}"
    set file [makeFile [string map [list "cell (kit_shifter) \{" "cell (kit_shifter) \{$group"] $text] shifter_latch.lib]
} -body {
    set result [::isotau::arcset::kit run $kit_spice $file]
    list [dict get $result counts unclocked] [dict get [dict get $result cells] kit_shifter class] \
        [lindex [lmap row [dict get $result rows] {if {[dict get $row cell] ne "kit_shifter"} continue; dict get $row text}] 0]
} -cleanup {
    removeFile shifter_latch.lib
} -result {1 liberty_only {kit_shifter: the shipped Liberty has a storage group (latch), discovery finds only a loop without a clocked element (through x, y)}}

test arcset-kit-10 {the report has a line for each cell and row, and the counts} -body {
    set lines [split [dict get [kit_result] report] \n]
    list [lindex $lines 0] [lindex $lines 2] [llength [lsearch -all $lines {kit_* shipped arcs *}]] \
        [lsearch -inline $lines {stopped *}] [lsearch -inline $lines {*subcircuits scanned*}] \
        [lsearch -inline $lines {loop without*}]
} -result {{Arc sets discovered by isotau against the shipped Liberty, commit abc1234, make arcset, kit arcset_kit.spice, shipped arcset_kit.lib} {6 cells, 5 rows} 6 {stopped         kit_dlrtp: discovery stops: arcset_kit.spice:83: the latch of kit_dlrtp does not follow its inputs while E is 1 ({D 0 R_B 0} gives X)} {9 subcircuits scanned: 6 cells found, 1 equal, 1 differing, 1 stopped, 1 found only by discovery, 2 missed by discovery, 1 loops without a clocked element, 0 loops that never hold a value} {loop without a clocked element, not compared: kit_shifter through x, y}}

test arcset-kit-11 {the summary names its generator and run, counts every class and lists every cell with rows} -body {
    set lines [split [dict get [kit_result] summary] \n]
    list [lindex $lines 0] [lsearch -all -inline -regexp $lines {^\| [a-z ]+ \| [0-9]+ \|$}] \
        [lmap line [lsearch -all -inline $lines {| kit_* |}] {lindex [split $line |] 1}]
} -result {{Generated by `::isotau::arcset::kit` (lib/arcset.tcl) from commit abc1234, make arcset; do not edit.} {{| subcircuits scanned | 9 |} {| cells found | 6 |} {| equal | 1 |} {| differing | 1 |} {| stopped | 1 |} {| found only by discovery | 1 |} {| missed by discovery | 2 |} {| loops without a clocked element | 1 |} {| loops that never hold a value | 0 |}} {{ kit_absent } { kit_dff_odd } { kit_dlrtp } { kit_ghost } { kit_latch }}}

test arcset-kit-12 {each discovered cell is timed, slowest first} -body {
    set times [dict get [kit_result] times]
    set sorted [lsort -real -decreasing -index 1 $times]
    set positive [llength [lmap pair $times {if {[lindex $pair 1] <= 0} continue; set pair}]]
    list [lsort [lmap pair $times {lindex $pair 0}]] [expr {$sorted eq $times}] $positive
} -result {{kit_dff kit_dff_odd kit_dlrtp kit_latch} 1 4}

test arcset-kit-12.1 {the slowest cell leads in either order of the times, and the summary names five of six} -body {
    set times {{a 0.25} {b 0.5} {c 0.125} {d 0.0625} {e 0.03125} {f 0.015625}}
    set result [dict merge [kit_result] [dict create times [::isotau::arcset::Slowest $times]]]
    set line [lindex [split [::isotau::arcset::summary $result] \n] end-1]
    list [lindex [::isotau::arcset::Slowest $times] 0 0] [lindex [::isotau::arcset::Slowest [lreverse $times]] 0 0] \
        [regexp -all -inline {\m[a-f] \(} $line]
} -result {b b {{b (} {a (} {c (} {d (} {e (}}}

test arcset-kit-13 {discovery through the scratch copy equals discovery of the subcircuit read alone} -body {
    lassign [dict get [::isotau::arcset::Subcircuits $kit_spice] kit_latch] first last
    set lines [split [::tcltest::viewFile $kit_spice] \n]
    set channel [file tempfile copy]
    set entry [::isotau::arcset::Discover $channel $copy $kit_spice [lrange $lines $first-1 $last-1] kit_latch $first]
    close $channel
    file delete $copy
    set alone [::isotau::discover::cell [::isotau::spice::read $kit_spice kit_latch]]
    list $first $last [dict get $entry class] [expr {[dict get $entry arcs] eq $alone}]
} -result {103 118 clocked 1}

test arcset-kit-14 {a garbled shipped cell fails, naming the cell} -body {
    ::isotau::arcset::kit run $kit_spice [file join $cases arcset_kit_garbled.lib]
} -returnCodes error -match glob -result {arcset: shipped Liberty of kit_dff: liberty: *arcset_kit_garbled.lib line *: file ends inside cell (kit_dff)*}

test arcset-kit-15 {a missing shipped Liberty fails} -body {
    ::isotau::arcset::kit run $kit_spice [file join $cases no_such.lib]
} -returnCodes error -match glob -result {arcset: cannot read the shipped Liberty *no_such.lib}

test arcset-kit-16 {a missing kit SPICE fails} -body {
    ::isotau::arcset::kit run [file join $cases no_such.spice] $kit_liberty
} -returnCodes error -match glob -result {arcset: cannot read the kit SPICE *no_such.spice}

test arcset-kit-17 {a subcircuit without .ends fails, naming its line} -setup {
    set file [makeFile ".subckt open A Y\nM0 Y A VGND VGND nfet_x\n" open_kit.spice]
} -body {
    ::isotau::arcset::kit run $file $kit_liberty
} -cleanup {
    removeFile open_kit.spice
} -returnCodes error -match glob -result {arcset: *open_kit.spice:1: .subckt open has no .ends}

test arcset-kit-18 {a subcircuit that does not read is a stopped row naming the cell and the kit line} -setup {
    set text [::tcltest::viewFile $kit_spice]
    set file [makeFile [string map {"M1 an A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" "M1 an A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=fast"} $text] bad_kit.spice]
} -body {
    set result [::isotau::arcset::kit run $file $kit_liberty]
    list [dict get [dict get $result cells] kit_shifter class] \
        [lindex [lmap row [dict get $result rows] {if {[dict get $row cell] ne "kit_shifter"} continue; dict get $row text}] 0]
} -cleanup {
    removeFile bad_kit.spice
} -result {stopped {kit_shifter: discovery stops (the shipped Liberty has a cell without a storage group): bad_kit.spice:65: M1 parameter l: 'fast' is not a SPICE number}}

test arcset-kit-19 {no sequential cell on either side fails} -setup {
    set file [makeFile ".subckt lone A VGND VNB VPB VPWR Y\nM0 Y A VPWR VPB pfet_x\nM1 Y A VGND VNB nfet_x\n.ends\n" lone.spice]
    set plain [makeFile "library (lone) \{\n    cell (lone) \{\n        pin (Y) \{\n            direction : output;\n        \}\n    \}\n\}\n" lone.lib]
} -body {
    ::isotau::arcset::kit run $file $plain
} -cleanup {
    removeFile lone.spice
    removeFile lone.lib
} -returnCodes error -match glob -result {arcset: neither *lone.spice nor *lone.lib holds a sequential cell}

# KIT PENDING ROWS

test arcset-kit-pending-1 {rows to add: one for each cell that differs or stops, with its first difference} -body {
    ::isotau::arcset::pending_rows [kit_result]
} -result {{isotau:arcset:kit_absent                   the shipped Liberty has a storage group (ff), arcset_kit.spice has no subcircuit kit_absent} {isotau:arcset:kit_dff_odd                  CLK->CLK min_period is in the shipped Liberty, not discovered} {isotau:arcset:kit_dlrtp                    discovery stops: arcset_kit.spice:83: the latch of kit_dlrtp does not follow its inputs while E is 1 ({D 0 R_B 0} gives X)} {isotau:arcset:kit_ghost                    the shipped Liberty has a storage group (latch), discovery finds no storage loop} {isotau:arcset:kit_latch                    discovery finds a latch on E with 5 arcs, the shipped Liberty has no cell}}

test arcset-kit-pending-2 {rows already on the pending list are left out} -body {
    set file [pending_file kit_some {
        {isotau:arcset:kit_dlrtp     latch reset}
        {isotau:arcset:kit_latch     not in the kit}}]
    lmap line [::isotau::arcset::pending_rows [kit_result] $file] {lindex $line 0}
} -result {isotau:arcset:kit_absent isotau:arcset:kit_dff_odd isotau:arcset:kit_ghost}

proc kit_pending {name extra} {
    set rows [::isotau::arcset::pending_rows [kit_result]]
    pending_file $name [concat $rows $extra]
}

test arcset-kit-pending-3 {every row listed passes the kit-wide check} -body {
    set lines [::isotau::arcset::pending_check [dict get [kit_result] rows] [dict get [kit_result] cells] [kit_pending kit_all {}] 1]
    lsearch -all -inline $lines {*equal}
} -result {{kit_dff: equal}}

test arcset-kit-pending-4 {a stopped cell without its row fails, naming the cell and the stop} -body {
    set file [pending_file kit_missing [lsearch -all -inline -not [::isotau::arcset::pending_rows [kit_result]] *kit_dlrtp*]]
    ::isotau::arcset::pending_check [dict get [kit_result] rows] [dict get [kit_result] cells] $file 1
} -returnCodes error -result "arcset: discovery of kit_dlrtp stops and [file join $scratch kit_missing] has no row isotau:arcset:kit_dlrtp; kit_dlrtp: discovery stops: arcset_kit.spice:83: the latch of kit_dlrtp does not follow its inputs while E is 1 (\{D 0 R_B 0\} gives X)"

test arcset-kit-pending-5 {a cell found by one side only without its row fails} -body {
    set file [pending_file kit_one_side [lsearch -all -inline -not [::isotau::arcset::pending_rows [kit_result]] *kit_latch*]]
    ::isotau::arcset::pending_check [dict get [kit_result] rows] [dict get [kit_result] cells] $file 1
} -returnCodes error -match glob -result "arcset: kit_latch differs from the shipped Liberty and * has no row isotau:arcset:kit_latch; first difference: kit_latch: discovery finds a latch*"

test arcset-kit-pending-6 {a stale row of an equal cell fails} -body {
    ::isotau::arcset::pending_check [dict get [kit_result] rows] [dict get [kit_result] cells] \
        [kit_pending kit_stale {{isotau:arcset:kit_dff     once differed}}] 1
} -returnCodes error -result "arcset: kit_dff now equals the shipped Liberty, yet [file join $scratch kit_stale] still lists isotau:arcset:kit_dff"

test arcset-kit-pending-7 {a row of a cell no longer compared fails in the kit-wide check and passes in the sample check} -body {
    set file [kit_pending kit_gone {{isotau:arcset:kit_shifter   level shifter}}]
    set rows [dict get [kit_result] rows]
    set cells [dict get [kit_result] cells]
    set sample [catch {::isotau::arcset::pending_check $rows $cells $file} message]
    set kit [catch {::isotau::arcset::pending_check $rows $cells $file 1} reason]
    list $sample $kit $reason
} -result [list 0 1 "arcset: kit_shifter is not among the cells compared (discovery finds no clocked loop in it and the shipped Liberty no storage group), yet [file join $scratch kit_gone] still lists isotau:arcset:kit_shifter"]

test arcset-kit-pending-8 {a missing pending list fails the kit-wide check and the rows to add} -body {
    list [catch {::isotau::arcset::pending_check {} {kit_dff {shipped 4 discovered 4}} [file join $scratch none] 1} first] $first \
        [catch {::isotau::arcset::pending_rows [kit_result] [file join $scratch none]} second] $second
} -result [list 1 "cannot read the pending list [file join $scratch none]" 1 "cannot read the pending list [file join $scratch none]"]

test arcset-kit-report-1 {a cell without counts is allowed only with a stopped or one-side row} -body {
    set stop [list [::isotau::arcset::Row ff_cell stopped "" "" ff "" "discovery stops: no loop"]]
    list [lindex [split [::isotau::arcset::report $stop {ff_cell {shipped 4}} run] \n] 4] \
        [catch {::isotau::arcset::report {} {ff_cell {shipped 4}} run} message] $message
} -result {{ff_cell    4 shipped arcs    - discovered  1 rows (1 stopped)} 1 {arcset: ff_cell has no counts of shipped and discovered arcs}}

file delete -force $scratch
cleanupTests
