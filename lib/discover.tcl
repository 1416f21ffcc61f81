package require isotau::graph
package require isotau::spice
package provide isotau::discover 1.0

namespace eval ::isotau::discover {
    variable input_limit 8      ;# inputs enumerated at switch level
    variable loop_node_limit 4  ;# nodes forced on one storage loop
    variable settle_factor 40   ;# evaluations per component before damping
}

# SWITCH-LEVEL MODEL
# Strengths: 3 driven from a rail or an input, 2 charge on a node that
# gates a device, 1 charge on a stack node. Charge sizes keep a floating
# stack node from spoiling the stored node it is shared with.
proc ::isotau::discover::model {graph} {
    set devices [dict get $graph devices]
    set size {}
    set fixed {}
    dict for {name device} $devices {
        foreach terminal {d g s b} {
            dict set size [dict get $device $terminal] 1
        }
    }
    dict for {name device} $devices {
        dict set size [dict get $device g] 2
    }
    dict for {rail type} [dict get $graph rails] {
        dict set fixed $rail [expr {$type in {primary_power nwell} ? 1 : 0}]
    }

    set components {}
    set fanout {}
    dict for {id info} [dict get $graph components] {
        set transistors {}
        foreach name [dict get $info devices] {
            set device [dict get $devices $name]
            set gate [dict get $device g]
            lappend transistors [list [dict get $device type] $gate [dict get $device d] [dict get $device s]]
            if {![dict exists $fanout $gate] || $id ni [dict get $fanout $gate]} {
                dict lappend fanout $gate $id
            }
        }
        dict set components $id [list [dict get $info nodes] $transistors]
    }

    set base {}
    dict for {node weight} $size {
        dict set base $node X
    }
    foreach port [dict get $graph ports] {
        dict set base $port X
    }
    set base [dict merge $base $fixed]
    set order [topological [dict get $graph edges]]
    set rank {}
    foreach id $order {
        dict set rank $id [dict size $rank]
    }
    dict create components $components size $size fanout $fanout base $base \
        order $order rank $rank inputs [dict get $graph inputs] \
        limit [expr {$::isotau::discover::settle_factor * max(1, [dict size $components])}]
}

# Components ordered so that drivers come before the components they gate,
# strongly connected groups kept together (Tarjan).
proc ::isotau::discover::topological {edges} {
    set walk [dict create index 0 stack {} order {} number {} low {} onstack {}]
    foreach node [dict keys $edges] {
        if {![dict exists $walk number $node]} {
            strong_visit $edges walk $node
        }
    }
    concat {*}[lreverse [dict get $walk order]]
}

proc ::isotau::discover::strong_visit {edges walk_name node} {
    upvar 1 $walk_name walk
    set index [dict get $walk index]
    dict set walk number $node $index
    dict set walk low $node $index
    dict set walk index [expr {$index + 1}]
    dict lappend walk stack $node
    dict set walk onstack $node 1
    foreach next [dict get $edges $node] {
        if {![dict exists $walk number $next]} {
            strong_visit $edges walk $next
            dict set walk low $node [expr {min([dict get $walk low $node], [dict get $walk low $next])}]
        } elseif {[dict exists $walk onstack $next]} {
            dict set walk low $node [expr {min([dict get $walk low $node], [dict get $walk number $next])}]
        }
    }
    if {[dict get $walk low $node] == [dict get $walk number $node]} {
        set group {}
        while 1 {
            set stack [dict get $walk stack]
            set top [lindex $stack end]
            dict set walk stack [lrange $stack 0 end-1]
            dict unset walk onstack $top
            lappend group $top
            if {$top eq $node} {
                break
            }
        }
        dict lappend walk order [lreverse $group]
    }
}

# One component from the present values. Returns the nodes that changed.
# DAMP turns every change into X, which ends an oscillation.
proc ::isotau::discover::evaluate {model id state_name damp} {
    upvar 1 $state_name state
    lassign [dict get $model components $id] nodes transistors
    set size [dict get $model size]
    foreach node $nodes {
        set on($node) $node
        set may($node) $node
        set outside($node) {}
    }

    # conduction 1 on, 2 maybe
    foreach transistor $transistors {
        lassign $transistor type gate a b
        set level [dict get $state $gate]
        if {$level eq "X"} {
            set conduct 2
        } elseif {($type eq "n") == ($level == 1)} {
            set conduct 1
        } else {
            continue
        }
        set inside_a [info exists on($a)]
        set inside_b [info exists on($b)]
        if {$inside_a && $inside_b} {
            join_sets may $a $b
            if {$conduct == 1} {
                join_sets on $a $b
            }
        } elseif {$inside_a} {
            lappend outside($a) $conduct [dict get $state $b]
        } elseif {$inside_b} {
            lappend outside($b) $conduct [dict get $state $a]
        }
    }

    # sources of each group as {strength value}
    foreach node $nodes {
        set root_on [find_set on $node]
        set root_may [find_set may $node]
        lappend definite($root_on) [dict get $size $node] [dict get $state $node]
        lappend possible($root_may) [dict get $size $node] [dict get $state $node]
        foreach {conduct value} $outside($node) {
            if {$conduct == 1} {
                lappend definite($root_on) 3 $value
            }
            lappend possible($root_may) 3 $value
        }
    }

    set changed {}
    foreach node $nodes {
        set root_on [find_set on $node]
        if {![info exists result($root_on)]} {
            set best 0
            set values {}
            foreach {strength value} $definite($root_on) {
                if {$strength > $best} {
                    set best $strength
                    set values [list $value]
                } elseif {$strength == $best && $value ni $values} {
                    lappend values $value
                }
            }
            if {[llength $values] == 1 && $values ne "X"} {
                set value $values
                foreach {strength other} $possible([find_set may $node]) {
                    if {$strength >= $best && $other ne $value} {
                        set value X
                        break
                    }
                }
            } else {
                set value X
            }
            set result($root_on) $value
        }
        set value $result($root_on)
        set old [dict get $state $node]
        if {$value ne $old} {
            if {$damp} {
                set value X
            }
            if {$value ne $old} {
                dict set state $node $value
                lappend changed $node
            }
        }
    }
    return $changed
}

proc ::isotau::discover::find_set {array_name node} {
    upvar 1 $array_name parent
    while {$parent($node) ne $node} {
        set node $parent($node)
    }
    return $node
}

proc ::isotau::discover::join_sets {array_name a b} {
    upvar 1 $array_name parent
    set a [find_set parent $a]
    set b [find_set parent $b]
    if {$a ne $b} {
        set parent($b) $a
    }
}

# The queued component earliest in topological order is evaluated first, so
# that a clock and its inverted copy reach the latches they gate together.
# Taken in arrival order, a clock edge reached the latches ahead of its own
# inverter, and in that overlap of both phases the master fought its input
# and the slave took an X it kept (dfstp_1 at the falling edge).
proc ::isotau::discover::settle {model state_name queue} {
    upvar 1 $state_name state
    set limit [dict get $model limit]
    set fanout [dict get $model fanout]
    set rank [dict get $model rank]
    set pending {}
    foreach id $queue {
        dict set pending [dict get $rank $id] $id
    }
    set count 0
    while {[dict size $pending] > 0} {
        set first [tcl::mathfunc::min {*}[dict keys $pending]]
        set id [dict get $pending $first]
        dict unset pending $first
        incr count
        if {$count > 2 * $limit} {
            error "switch-level evaluation does not settle after $count component evaluations"
        }
        foreach node [evaluate $model $id state [expr {$count > $limit}]] {
            if {[dict exists $fanout $node]} {
                foreach next [dict get $fanout $node] {
                    dict set pending [dict get $rank $next] $next
                }
            }
        }
    }
    return $count
}

# Settled state from every node unknown, with INPUTS applied and the
# FORCED nodes holding charge.
proc ::isotau::discover::start {model inputs forced} {
    set state [dict merge [dict get $model base] $inputs $forced]
    settle $model state [dict get $model order]
    return $state
}

# Settled state after CHANGES to the inputs of STATE.
proc ::isotau::discover::change {model state changes} {
    set fanout [dict get $model fanout]
    set touched {}
    dict for {pin value} $changes {
        if {[dict get $state $pin] ne $value} {
            dict set state $pin $value
            if {[dict exists $fanout $pin]} {
                lappend touched {*}[dict get $fanout $pin]
            }
        }
    }
    settle $model state [lsort -unique $touched]
    return $state
}

# ASSIGNMENTS
# Every assignment of PINS, the first pin most significant.
proc ::isotau::discover::assignments {pins} {
    set result [list {}]
    foreach pin $pins {
        set grown {}
        foreach assignment $result {
            lappend grown [dict replace $assignment $pin 0] [dict replace $assignment $pin 1]
        }
        set result $grown
    }
    return $result
}

proc ::isotau::discover::key {inputs assignment} {
    set word ""
    foreach pin $inputs {
        append word [dict get $assignment $pin]
    }
    return $word
}

proc ::isotau::discover::where {graph} {
    return "[dict get $graph file]:[dict get $graph line]"
}

# STORAGE LOOPS
# Loops that contain no smaller loop.
proc ::isotau::discover::minimal_loops {loops} {
    set kept {}
    foreach loop $loops {
        set mine [dict get $loop components]
        set smallest 1
        foreach other $loops {
            set theirs [dict get $other components]
            if {[llength $theirs] < [llength $mine]} {
                set inside 1
                foreach id $theirs {
                    if {$id ni $mine} {
                        set inside 0
                        break
                    }
                }
                if {$inside} {
                    set smallest 0
                    break
                }
            }
        }
        if {$smallest} {
            lappend kept $loop
        }
    }
    return $kept
}

# The two self-consistent values of a loop's nodes: under some input
# assignment exactly two forced values survive, differing on every node.
proc ::isotau::discover::codes {model graph loop} {
    set nodes [dict get $loop nodes]
    foreach assignment [assignments [dict get $graph inputs]] {
        set kept {}
        foreach combination [assignments $nodes] {
            set state [start $model $assignment $combination]
            set held 1
            dict for {node value} $combination {
                if {[dict get $state $node] ne $value} {
                    set held 0
                    break
                }
            }
            if {$held} {
                lappend kept $combination
            }
        }
        if {[llength $kept] != 2} {
            continue
        }
        lassign $kept zero one
        set apart 1
        foreach node $nodes {
            if {[dict get $zero $node] eq [dict get $one $node]} {
                set apart 0
            }
        }
        if {$apart} {
            return [list $zero $one]
        }
    }
    error "[where $graph]: storage loop of [dict get $graph cell] through [join $nodes {, }] never holds a value"
}

# Bit held by a latch in STATE: 0, 1 or X.
proc ::isotau::discover::bit {latch state} {
    lassign [dict get $latch codes] zero one
    set match0 1
    set match1 1
    dict for {node value} $zero {
        set now [dict get $state $node]
        if {$now ne $value} {
            set match0 0
        }
        if {$now ne [dict get $one $node]} {
            set match1 0
        }
    }
    expr {$match0 ? 0 : ($match1 ? 1 : "X")}
}

proc ::isotau::discover::forced {latches bits} {
    set forced {}
    foreach latch $latches bit $bits {
        set forced [dict merge $forced [lindex [dict get $latch codes] $bit]]
    }
    return $forced
}

# TABLE
# Every input assignment from every stored combination of the latches:
# final latch bits, outputs and state. Keyed by the input levels as a word,
# each holding its entries in the order of the stored bits as a binary
# number.
proc ::isotau::discover::table {model graph latches} {
    set inputs [dict get $graph inputs]
    set table {}
    set combinations [assignments [lmap latch $latches {dict get $latch name}]]
    foreach assignment [assignments $inputs] {
        set row {}
        foreach combination $combinations {
            set bits [dict values $combination]
            set state [start $model $assignment [forced $latches $bits]]
            set final [lmap latch $latches {bit $latch $state}]
            set outputs {}
            foreach output [dict get $graph outputs] {
                dict set outputs $output [dict get $state $output]
            }
            lappend row [dict create inputs $assignment stored $bits bits $final outputs $outputs state $state]
        }
        dict set table [key $inputs $assignment] $row
    }
    return $table
}

# Entry of TABLE for input levels ASSIGNMENT (in input order) and STORED bits.
proc ::isotau::discover::lookup {table assignment stored} {
    scan [join $stored ""] %b index
    lindex [dict get $table [join [dict values $assignment] ""]] $index
}

# Entries of TABLE whose inputs match every pin of PARTIAL.
proc ::isotau::discover::entries {table partial} {
    set found {}
    dict for {name row} $table {
        set inputs [dict get [lindex $row 0] inputs]
        set match 1
        dict for {pin value} $partial {
            if {[dict get $inputs $pin] != $value} {
                set match 0
                break
            }
        }
        if {$match} {
            lappend found {*}$row
        }
    }
    return $found
}

# A latch holds under an input assignment when it keeps its own bit from
# every stored combination.
proc ::isotau::discover::holds {table assignment index} {
    foreach entry [dict get $table [join [dict values $assignment] ""]] {
        if {[lindex [dict get $entry bits] $index] ne [lindex [dict get $entry stored] $index]} {
            return 0
        }
    }
    return 1
}

# Enable pin and transparent level of latch INDEX: the latch never holds at
# one level of the pin and holds somewhere at the other.
proc ::isotau::discover::enable {graph table latch index} {
    set inputs [dict get $graph inputs]
    set holding {}
    foreach assignment [assignments $inputs] {
        if {[holds $table $assignment $index]} {
            lappend holding $assignment
        }
    }
    set found {}
    foreach pin [dict get $latch candidates] {
        set levels {0 0 1 0}
        foreach assignment $holding {
            dict incr levels [dict get $assignment $pin]
        }
        foreach level {0 1} {
            set other [expr {1 - $level}]
            if {[dict get $levels $level] == 0 && [dict get $levels $other] > 0} {
                lappend found [list $pin $level]
            }
        }
    }
    if {[llength $found] != 1} {
        set nodes [join [dict keys [lindex [dict get $latch codes] 0]] {, }]
        set cell [dict get $graph cell]
        if {[llength $found] == 0} {
            error "[where $graph]: storage loop of $cell through $nodes is opened by none of [join [dict get $latch candidates] {, }]"
        }
        error "[where $graph]: storage loop of $cell through $nodes is opened by more than one pin ([join $found {, }])"
    }
    lassign [lindex $found 0] pin level
    dict create enable $pin transparent $level \
        opens [expr {$level ? "rise" : "fall"}] closes [expr {$level ? "fall" : "rise"}]
}

# Input assignments, with CLOCK at LEVEL, under which latch B's bit follows
# the bit stored in latch A. The slave follows the master under every
# assignment that does not force it. A master fed back from its slave (a
# data enable) follows it under some only.
proc ::isotau::discover::follows {table clock level a b} {
    set count 0
    set seen {}
    foreach entry [entries $table [list $clock $level]] {
        set assignment [dict get $entry inputs]
        set name [join [dict values $assignment] ""]
        if {[dict exists $seen $name]} {
            continue
        }
        set stored [dict get $entry stored]
        set bit [lindex [dict get $entry bits] $b]
        set flipped [lreplace $stored $a $a [expr {1 - [lindex $stored $a]}]]
        set other [lindex [dict get [lookup $table $assignment $flipped] bits] $b]
        if {$bit ne "X" && $other ne "X" && $bit ne $other} {
            dict set seen $name 1
            incr count
        }
    }
    return $count
}

# DEVICES
# The netlist as discovery switches it. An element whose model reaches no
# primitive stops discovery. A resistor between two signal nodes conducts,
# so its nodes become one, named after the first port among them, or else
# after the first name in sort order. A resistor on a rail ties its other
# node to a constant, which the switch-level model cannot hold. It is left
# open, so a loop scan still sees every loop, and full discovery refuses it.
# Diodes and capacitors do not switch. Returns the netlist, the ports joined
# to an earlier port and the ties.
proc ::isotau::discover::switching {netlist} {
    foreach other [dict get $netlist others] {
        if {[dict get $other kind] eq "x"} {
            set name [dict get $other name]
            error "[Line $netlist $name]: [::isotau::spice::unresolved $name [dict get $other model]]"
        }
    }

    # rails as the loop scan finds them
    set rails {}
    dict for {port uses} [::isotau::graph::port_uses $netlist] {
        set uses [lsort -unique $uses]
        set channels [llength [lsearch -all $uses channel_*]]
        if {[llength $uses] > 0 && "gate" ni $uses && $channels <= 1} {
            lappend rails $port
        }
    }

    # resistor nodes joined, a port as the root
    set ports [dict get $netlist ports]
    set parent {}
    set ties {}
    foreach other [dict get $netlist others] {
        if {[dict get $other kind] ne "r"} {
            continue
        }
        set a [Root parent [dict get $other a]]
        set b [Root parent [dict get $other b]]
        if {$a in $rails || $b in $rails} {
            lappend ties [dict get $other name]
            continue
        }
        if {$a eq $b} {
            continue
        }
        set rank_a [lsearch -exact $ports $a]
        set rank_b [lsearch -exact $ports $b]
        if {$rank_a < 0 && $rank_b < 0} {
            set first [lindex [lsort [list $a $b]] 0]
        } elseif {$rank_b >= 0 && ($rank_a < 0 || $rank_b < $rank_a)} {
            set first $b
        } else {
            set first $a
        }
        if {$first eq $a} {
            dict set parent $b $a
        } else {
            dict set parent $a $b
        }
    }
    set joined {}
    foreach port $ports {
        set root [Root parent $port]
        if {$root ne $port} {
            lappend joined $port $root
        }
    }
    if {[dict size $parent] > 0} {
        dict set netlist devices [lmap device [dict get $netlist devices] {
            foreach terminal {d g s b} {
                dict set device $terminal [Root parent [dict get $device $terminal]]
            }
            set device
        }]
    }
    list $netlist $joined $ties
}

proc ::isotau::discover::Root {parent_name node} {
    upvar 1 $parent_name parent
    while {[dict exists $parent $node]} {
        set node [dict get $parent $node]
    }
    return $node
}

proc ::isotau::discover::Line {netlist name} {
    set line [dict get $netlist line]
    if {[dict exists $netlist lines $name]} {
        set line [dict get $netlist lines $name]
    }
    return "[dict get $netlist file]:$line"
}

# Resistors, capacitors and diodes for the arc file
proc ::isotau::discover::passive {netlist} {
    set found {}
    foreach cap [dict get $netlist caps] {
        lappend found [dict create name [dict get $cap name] kind capacitor \
            nodes [list [dict get $cap a] [dict get $cap b]]]
    }
    foreach other [dict get $netlist others] {
        set kind [dict get $other kind]
        set entry [dict create name [dict get $other name] \
            kind [dict get {r resistor c capacitor d diode} $kind]]
        if {$kind eq "d"} {
            dict set entry nodes [dict get $other nodes]
        } else {
            dict set entry nodes [list [dict get $other a] [dict get $other b]]
        }
        if {[dict exists $other model]} {
            dict set entry model [dict get $other model]
        }
        lappend found $entry
    }
    return $found
}

# CLASSIFICATION
proc ::isotau::discover::analyse {netlist} {
    variable input_limit
    variable loop_node_limit
    lassign [switching $netlist] netlist joined ties
    if {[llength $joined] > 0} {
        set pairs [lmap {port root} $joined {string cat "$port to $root"}]
        error "[where $netlist]: resistors join ports of [dict get $netlist cell] ([join $pairs {, }]); discovery keeps each port a pin of its own"
    }
    if {[llength $ties] > 0} {
        error "[where $netlist]: resistor [join $ties {, }] of [dict get $netlist cell] ties a node to a rail; discovery does not hold constant nodes"
    }
    set graph [::isotau::graph::build $netlist]
    set cell [dict get $graph cell]
    set inputs [dict get $graph inputs]
    if {[llength $inputs] == 0 || [llength [dict get $graph outputs]] == 0} {
        error "[where $graph]: $cell has [llength $inputs] inputs and [llength [dict get $graph outputs]] outputs"
    }
    if {[llength $inputs] > $input_limit} {
        error "[where $graph]: $cell has [llength $inputs] inputs; discovery enumerates at most $input_limit"
    }
    set loops [minimal_loops [dict get $graph loops]]
    if {[llength $loops] == 0} {
        error "[where $graph]: $cell has no storage loop"
    }

    # LATCHES
    set model [model $graph]
    set latches {}
    foreach loop $loops {
        set nodes [dict get $loop nodes]
        if {[llength $nodes] > $loop_node_limit} {
            error "[where $graph]: storage loop through [join $nodes {, }] has more than $loop_node_limit nodes to force"
        }
        set candidates {}
        foreach control [dict get $loop controls] {
            foreach pin [::isotau::graph::fan_in $graph $control] {
                if {$pin ni $candidates} {
                    lappend candidates $pin
                }
            }
        }
        if {[llength $candidates] == 0} {
            error "[where $graph]: storage loop through [join $nodes {, }] is broken by no transmission gate or clocked inverter"
        }
        lappend latches [dict create name L[llength $latches] nodes $nodes \
            components [dict get $loop components] candidates $candidates \
            codes [codes $model $graph $loop]]
    }
    set table [table $model $graph $latches]
    for {set k 0} {$k < [llength $latches]} {incr k} {
        lset latches $k [dict merge [lindex $latches $k] [enable $graph $table [lindex $latches $k] $k]]
    }

    # KIND
    set context [dict create graph $graph model $model table $table latches $latches]
    if {[llength $latches] == 2} {
        lassign $latches first second
        set clock [dict get $first enable]
        if {$clock ne [dict get $second enable]
                || [dict get $first transparent] == [dict get $second transparent]} {
            error "[where $graph]: $cell has two latches that are not a master-slave pair\
                ([dict get $first enable] transparent at [dict get $first transparent],\
                [dict get $second enable] transparent at [dict get $second transparent])"
        }
        # counts of assignments under which each latch follows the other
        set first_leads [follows $table $clock [dict get $second transparent] 0 1]
        set second_leads [follows $table $clock [dict get $first transparent] 1 0]
        if {$first_leads == $second_leads} {
            error "[where $graph]: $cell has two latches on $clock and neither is the master of the other"
        }
        set master [expr {$first_leads > $second_leads ? 0 : 1}]
        set slave [expr {1 - $master}]
        lset latches $master [dict merge [lindex $latches $master] {role master}]
        lset latches $slave [dict merge [lindex $latches $slave] {role slave}]
        dict set context latches $latches
        dict set context kind flip_flop
        dict set context master $master
        dict set context slave $slave
        dict set context clock $clock
    } elseif {[llength $latches] == 1} {
        set latch [lindex $latches 0]
        dict set context kind [latch_kind $graph $table $latch]
        dict set context clock [dict get $latch enable]
    } else {
        error "[where $graph]: $cell has [llength $latches] latches; discovery knows single latches and master-slave pairs"
    }
    return $context
}

# A latch whose output follows the enable pin while the bit is held is a
# clock gate.
proc ::isotau::discover::latch_kind {graph table latch} {
    set pin [dict get $latch enable]
    set kind latch
    foreach output [dict get $graph outputs] {
        set seen {}
        set by_level {}
        set combinational 0
        foreach entry [entries $table {}] {
            set bit [lindex [dict get $entry bits] 0]
            if {$bit eq "X"} {
                continue
            }
            set value [dict get $entry outputs $output]
            if {[dict exists $seen $bit] && [dict get $seen $bit] ne $value} {
                set combinational 1
            }
            dict set seen $bit $value
            set others [dict remove [dict get $entry inputs] $pin]
            dict set by_level [list $bit $others] [dict get $entry inputs $pin] $value
        }
        set gated 0
        dict for {case levels} $by_level {
            if {[dict size $levels] == 2 && [dict get $levels 0] ne [dict get $levels 1]} {
                set gated 1
            }
        }
        if {$gated} {
            set kind clock_gate
        } elseif {$combinational} {
            error "[where $graph]: output $output of [dict get $graph cell] depends on inputs other than the latch and its enable"
        }
    }
    return $kind
}

proc ::isotau::discover::storage_report {context} {
    set latches {}
    foreach latch [dict get $context latches] {
        set entry [dict create nodes [dict get $latch nodes] codes [dict get $latch codes] \
            enable [dict get $latch enable] transparent [dict get $latch transparent] \
            opens [dict get $latch opens] closes [dict get $latch closes]]
        if {[dict exists $latch role]} {
            dict set entry role [dict get $latch role]
        }
        dict set latches [dict get $latch name] $entry
    }
    set report [dict create kind [dict get $context kind] clock [dict get $context clock] latches $latches]
    if {[dict get $context kind] eq "flip_flop"} {
        set names [dict keys $latches]
        dict set report master [lindex $names [dict get $context master]]
        dict set report slave [lindex $names [dict get $context slave]]

        # Slave codes of IQ 0 and 1, which a DC start sets on the slave
        if {[dict exists $context polarity]} {
            set codes [dict get [lindex [dict get $context latches] [dict get $context slave]] codes]
            set polarity [dict get $context polarity]
            dict set report state_codes [dict create 0 [lindex $codes $polarity] 1 [lindex $codes [expr {1 - $polarity}]]]
        }
    }
    return $report
}

# LOOP SCAN
# Class of a cell by its minimal loops, for any supply arrangement: none, a
# loop that no transmission gate or clocked inverter controlled from outside
# breaks (a level shifter's cross-coupled pull-ups), or clocked. Only a
# clocked cell goes on to analyse, which has the last word.
proc ::isotau::discover::loop_class {netlist} {
    set found [::isotau::graph::loop_scan [lindex [switching $netlist] 0]]
    set loops [minimal_loops [dict get $found loops]]
    set class none
    if {[llength $loops] > 0} {
        set class unclocked
    }
    foreach loop $loops {
        if {[llength [dict get $loop controls]] > 0} {
            set class clocked
        }
    }
    dict create class $class loops [lmap loop $loops {dict get $loop nodes}]
}

# Storage found in NETLIST, for the report and for latch cells.
proc ::isotau::discover::storage {netlist} {
    storage_report [analyse $netlist]
}

# FLIP-FLOP
# Stored combination of the latches that holds slave bit BIT consistently.
proc ::isotau::discover::stored_for {context bit} {
    set stored {0 0}
    lset stored [dict get $context slave] $bit
    lset stored [dict get $context master] [expr {$bit ^ [dict get $context relation]}]
    return $stored
}

proc ::isotau::discover::entry {context assignment stored} {
    set inputs [dict get $context graph inputs]
    set ordered {}
    foreach pin $inputs {
        dict set ordered $pin [dict get $assignment $pin]
    }
    lookup [dict get $context table] $ordered $stored
}

# Slave bit after one clock change from the settled entry.
proc ::isotau::discover::clocked_bit {context assignment stored level} {
    set start [dict get [entry $context $assignment $stored] state]
    set after [change [dict get $context model] $start [list [dict get $context clock] $level]]
    bit [lindex [dict get $context latches] [dict get $context slave]] $after
}

proc ::isotau::discover::flop {context} {
    set graph [dict get $context graph]
    set cell [dict get $graph cell]
    set inputs [dict get $graph inputs]
    set outputs [dict get $graph outputs]
    set table [dict get $context table]
    set clock [dict get $context clock]
    set master [dict get $context master]
    set slave [dict get $context slave]
    set latches [dict get $context latches]
    set pre [dict get [lindex $latches $master] transparent]
    set post [expr {1 - $pre}]
    set active [dict get [lindex $latches $master] closes]
    set word [expr {$active eq "rise" ? "rising" : "falling"}]

    # SLAVE AGAINST MASTER
    set relations {}
    foreach entry [entries $table [list $clock $post]] {
        set stored [dict get $entry stored]
        set bit [lindex [dict get $entry bits] $slave]
        set flipped [lreplace $stored $master $master [expr {1 - [lindex $stored $master]}]]
        set other [lindex [dict get [entry $context [dict get $entry inputs] $flipped] bits] $slave]
        if {$bit ne "X" && $other ne "X" && $bit ne $other} {
            set relation [expr {$bit ^ [lindex $stored $master]}]
            if {$relation ni $relations} {
                lappend relations $relation
            }
        }
    }
    if {[llength $relations] != 1} {
        error "[where $graph]: the slave of $cell does not copy its master one way ([join $relations {, }])"
    }
    dict set context relation [lindex $relations 0]

    # ASYNCHRONOUS PINS
    # A pin forces the stored bit when, at one of its levels, the slave's
    # final bit is the same from every stored combination at both clock levels.
    set others [lsearch -all -inline -not -exact $inputs $clock]
    set asserted {}
    foreach pin $others {
        foreach level {0 1} {
            set forcing 1
            foreach assignment [assignments $inputs] {
                if {[dict get $assignment $pin] != $level} {
                    continue
                }
                set values {}
                foreach entry [entries $table $assignment] {
                    set value [lindex [dict get $entry bits] $slave]
                    if {$value ni $values} {
                        lappend values $value
                    }
                }
                if {[llength $values] != 1 || $values eq "X"} {
                    set forcing 0
                    break
                }
            }
            if {$forcing} {
                if {[dict exists $asserted $pin]} {
                    error "[where $graph]: $pin of $cell forces the stored bit at both levels"
                }
                dict set asserted $pin $level
            }
        }
    }
    if {[dict size $asserted] > 2} {
        error "[where $graph]: $cell has [dict size $asserted] asynchronous pins; discovery handles at most two"
    }
    set quiet {}
    dict for {pin level} $asserted {
        dict set quiet $pin [expr {1 - $level}]
    }
    set sync {}
    foreach pin $others {
        if {![dict exists $asserted $pin]} {
            lappend sync $pin
        }
    }

    # NEXT STATE IN SLAVE BITS
    set next {}
    foreach assignment [assignments $sync] {
        set full [dict merge $assignment $quiet [list $clock $pre]]
        foreach bit {0 1} {
            set value [clocked_bit $context $full [stored_for $context $bit] $post]
            if {$value eq "X"} {
                error "[where $graph]: next state of $cell is unknown for [list $assignment] from $bit"
            }
            dict set next [key $sync $assignment]/$bit $value

            # the other edge keeps the bit
            set other [dict merge $assignment $quiet [list $clock $post]]
            set held [lindex [dict get [entry $context $other [stored_for $context $bit]] bits] $slave]
            set after [clocked_bit $context $other [stored_for $context $bit] $pre]
            set edge [expr {$active eq "rise" ? "falling" : "rising"}]
            if {$held eq "X"} {
                error "[where $graph]: the slave of $cell holds no known bit while $clock is $post ([list $assignment], bit $bit)"
            }
            if {$after eq "X"} {
                error "[where $graph]: the slave of $cell loses its bit to X at the $edge edge of $clock ([list $assignment], bit $bit)"
            }
            if {$held ne $after} {
                error "[where $graph]: $cell changes its stored bit at both edges of $clock ([list $assignment], bit $bit)"
            }
        }
    }

    # ROLES OF THE SYNCHRONOUS PINS
    set roles [classify $graph $sync $next]
    set polarity [dict get $roles polarity]
    dict set context polarity $polarity
    set function {}
    dict for {name value} $next {
        lassign [split $name /] levels bit
        dict set function $levels/[expr {$bit ^ $polarity}] [expr {$value ^ $polarity}]
    }

    # FORCED VALUES IN IQ
    set forced {}
    dict for {pin level} $asserted {
        set values {}
        foreach entry [entries $table [dict merge $quiet [list $pin $level]]] {
            set value [lindex [dict get $entry bits] $slave]
            if {$value ni $values} {
                lappend values $value
            }
        }
        if {[llength $values] != 1} {
            error "[where $graph]: $pin of $cell forces different values ([join $values {, }])"
        }
        dict set forced $pin [expr {$values ^ $polarity}]
    }

    # OUTPUT FUNCTIONS
    set functions [output_functions $graph [entries $table $quiet] $slave $polarity]

    dict create context $context clock $clock active $active word $word pre $pre post $post \
        asserted $asserted quiet $quiet forced $forced sync $sync roles $roles \
        function $function functions $functions
}

# IQ or IQ_N for each output, from table ENTRIES: the output must follow the
# bit of latch INDEX one way in every entry.
proc ::isotau::discover::output_functions {graph entries index polarity} {
    set cell [dict get $graph cell]
    set functions {}
    foreach output [dict get $graph outputs] {
        set relations {}
        foreach entry $entries {
            set bit [lindex [dict get $entry bits] $index]
            set value [dict get $entry outputs $output]
            if {$bit eq "X" || $value eq "X"} {
                error "[where $graph]: output $output of $cell is unknown for [list [dict get $entry inputs]]"
            }
            set relation [expr {$value ^ $bit ^ $polarity}]
            if {$relation ni $relations} {
                lappend relations $relation
            }
        }
        if {[llength $relations] != 1} {
            error "[where $graph]: output $output of $cell is not a function of the stored bit"
        }
        dict set functions $output [expr {$relations ? "IQ_N" : "IQ"}]
    }
    return $functions
}

# Roles of the synchronous pins from the next-state function NEXT (slave
# bits): data enable, scan enable with data and scan in, or plain data.
proc ::isotau::discover::classify {graph sync next} {
    set cell [dict get $graph cell]
    set value [list apply {{next sync assignment bit} {
        dict get $next [::isotau::discover::key $sync $assignment]/$bit
    }} $next $sync]

    # DATA ENABLE
    set feedback 0
    foreach assignment [assignments $sync] {
        if {[{*}$value $assignment 0] != [{*}$value $assignment 1]} {
            set feedback 1
        }
    }
    set roles {}
    set rest $sync
    set enable {}
    if {$feedback} {
        foreach pin $sync {
            foreach level {0 1} {
                set fits 1
                foreach assignment [assignments $sync] {
                    set zero [{*}$value $assignment 0]
                    set one [{*}$value $assignment 1]
                    if {[dict get $assignment $pin] == $level} {
                        if {$zero != $one} {
                            set fits 0
                        }
                    } elseif {$zero != 0 || $one != 1} {
                        set fits 0
                    }
                }
                if {$fits} {
                    set enable [list $pin $level]
                }
            }
        }
        if {$enable eq ""} {
            error "[where $graph]: the next state of $cell depends on the stored bit through no data enable"
        }
        dict set roles [lindex $enable 0] data_enable
        set rest [lsearch -all -inline -not -exact $sync [lindex $enable 0]]
    }

    # FUNCTION OF THE REMAINING PINS
    set fixed {}
    if {$enable ne ""} {
        dict set fixed {*}$enable
    }
    set depends {}
    foreach pin $rest {
        foreach assignment [assignments $rest] {
            set low [{*}$value [dict merge $assignment $fixed [list $pin 0]] 0]
            set high [{*}$value [dict merge $assignment $fixed [list $pin 1]] 0]
            if {$low != $high} {
                lappend depends $pin
                break
            }
        }
    }
    foreach pin $rest {
        if {$pin ni $depends} {
            error "[where $graph]: input $pin of $cell does not reach the stored bit"
        }
    }

    if {[llength $depends] == 1} {
        set data [lindex $depends 0]
        dict set roles $data data
        set polarity [expr {[{*}$value [dict merge $fixed [list $data 1]] 0] ? 0 : 1}]
        return [dict create roles $roles polarity $polarity data $data enable $enable]
    }

    # SCAN SELECT
    if {[llength $depends] == 3} {
        foreach select $depends {
            set picked {}
            foreach level {0 1} {
                set found {}
                foreach pin $depends {
                    if {$pin eq $select} {
                        continue
                    }
                    foreach assignment [assignments $rest] {
                        dict set assignment $select $level
                        set low [{*}$value [dict merge $assignment $fixed [list $pin 0]] 0]
                        set high [{*}$value [dict merge $assignment $fixed [list $pin 1]] 0]
                        if {$low != $high} {
                            lappend found $pin [expr {$high ? 0 : 1}]
                            break
                        }
                    }
                }
                lappend picked $found
            }
            lassign $picked low high
            if {[llength $low] == 2 && [llength $high] == 2 && [lindex $low 0] ne [lindex $high 0]
                    && [lindex $low 1] == [lindex $high 1]} {
                dict set roles $select scan_enable
                dict set roles [lindex $low 0] data
                dict set roles [lindex $high 0] scan_in
                return [dict create roles $roles polarity [lindex $low 1] data [lindex $low 0] \
                    enable $enable select $select scan_in [lindex $high 0]]
            }
        }
    }
    error "[where $graph]: inputs [join $depends {, }] of $cell fit no data, scan or enable role"
}

# EXPRESSIONS
# Sum of products of a truth table in Liberty syntax. ONES lists the true
# assignments of VARIABLES as 0/1 words, the stored state last. Prime
# implicants by Quine-McCluskey, essential ones first, then by coverage.
proc ::isotau::discover::expression {variables ones} {
    if {[llength $ones] == 0} {
        return 0
    }
    set width [llength $variables]
    if {[llength $ones] == (1 << $width)} {
        return 1
    }
    set current [lsort -unique $ones]
    set primes {}
    while {[llength $current] > 0} {
        set used {}
        set next {}
        set count [llength $current]
        for {set i 0} {$i < $count} {incr i} {
            set a [lindex $current $i]
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                set b [lindex $current $j]
                set differ -1
                set apart 0
                for {set k 0} {$k < $width} {incr k} {
                    if {[string index $a $k] ne [string index $b $k]} {
                        incr apart
                        set differ $k
                    }
                }
                if {$apart == 1 && [string index $a $differ] ne "-" && [string index $b $differ] ne "-"} {
                    lappend next [string replace $a $differ $differ -]
                    dict set used $a 1
                    dict set used $b 1
                }
            }
        }
        foreach term $current {
            if {![dict exists $used $term]} {
                lappend primes $term
            }
        }
        set current [lsort -unique $next]
    }

    # COVER
    set chosen {}
    set left [lsort -unique $ones]
    foreach one $left {
        set covering {}
        foreach term $primes {
            if {[string match [string map {- ?} $term] $one]} {
                lappend covering $term
            }
        }
        if {[llength $covering] == 1 && [lindex $covering 0] ni $chosen} {
            lappend chosen [lindex $covering 0]
        }
    }
    while 1 {
        set uncovered {}
        foreach one $left {
            set covered 0
            foreach term $chosen {
                if {[string match [string map {- ?} $term] $one]} {
                    set covered 1
                    break
                }
            }
            if {!$covered} {
                lappend uncovered $one
            }
        }
        set left $uncovered
        if {[llength $left] == 0} {
            break
        }
        set best ""
        set best_count 0
        foreach term $primes {
            set count 0
            foreach one $left {
                if {[string match [string map {- ?} $term] $one]} {
                    incr count
                }
            }
            if {$count > $best_count} {
                set best $term
                set best_count $count
            }
        }
        lappend chosen $best
    }

    # TEXT
    # The stored state leads its term. Terms without it come first, in the
    # order of their first variable.
    set terms {}
    foreach term $chosen {
        set literals {}
        set order {}
        set stateful 0
        for {set k 0} {$k < $width} {incr k} {
            set level [string index $term $k]
            if {$level eq "-"} {
                continue
            }
            set literal [expr {$level ? "" : "!"}][lindex $variables $k]
            if {$k == $width - 1} {
                set literals [linsert $literals 0 $literal]
                set stateful 1
            } else {
                lappend literals $literal
                lappend order $k
            }
        }
        lappend terms [list $stateful [lindex [concat $order $width] 0] $literals]
    }
    set text {}
    foreach term [lsort -index 1 -integer [lsort -index 0 -integer $terms]] {
        set literals [lindex $term 2]
        if {[llength $chosen] > 1 && [llength $literals] > 1} {
            lappend text "([join $literals &])"
        } else {
            lappend text [join $literals &]
        }
    }
    join $text " | "
}

proc ::isotau::discover::pin_level {pin level} {
    if {$level} {
        return $pin
    }
    return !$pin
}

# ARCS
# Next IQ for SYNC levels in ASSIGNMENT from stored IQ.
proc ::isotau::discover::next_iq {flop assignment iq} {
    dict get $flop function [key [dict get $flop sync] $assignment]/$iq
}

# Data levels that capture TARGET from the opposite state under every side
# in SIDES: all data pins at TARGET if that works, else the first that does.
proc ::isotau::discover::capture {flop data sides target} {
    set choices [list [dict create]]
    foreach pin $data {
        dict set preferred $pin $target
    }
    if {[llength $data] > 0} {
        set choices [concat [list $preferred] [assignments $data]]
    }
    foreach choice $choices {
        set fits 1
        foreach side $sides {
            set levels [dict merge $side $choice]
            if {[next_iq $flop $levels [expr {1 - $target}]] != $target} {
                set fits 0
                break
            }
        }
        if {$fits} {
            return $choice
        }
    }
    return ""
}

proc ::isotau::discover::flop_arcs {flop} {
    set context [dict get $flop context]
    set graph [dict get $context graph]
    set cell [dict get $graph cell]
    set inputs [dict get $graph inputs]
    set outputs [dict get $graph outputs]
    set clock [dict get $flop clock]
    set active [dict get $flop active]
    set word [dict get $flop word]
    set pre [dict get $flop pre]
    set asserted [dict get $flop asserted]
    set quiet [dict get $flop quiet]
    set forced [dict get $flop forced]
    set sync [dict get $flop sync]
    set classes [dict get $flop roles]
    set roles [dict get $classes roles]
    set functions [dict get $flop functions]
    set polarity [dict get $context polarity]
    set slave [dict get $context slave]
    set table [dict get $context table]
    set power [dict get $graph power]
    set ground [dict get $graph ground]

    set data {}
    set sides_pins {}
    foreach pin $sync {
        if {[dict get $roles $pin] in {data scan_in}} {
            lappend data $pin
        } else {
            lappend sides_pins $pin
        }
    }

    # PINS
    set pins {}
    foreach port [dict get $graph ports] {
        if {$port in $inputs} {
            if {$port eq $clock} {
                set role clock
            } elseif {[dict exists $asserted $port]} {
                set role [expr {[dict get $forced $port] ? "set" : "reset"}]
            } else {
                set role [dict get $roles $port]
            }
            dict set pins $port [dict create direction input role $role pg [list $power $ground]]
        } elseif {$port in $outputs} {
            dict set pins $port [dict create direction output function [dict get $functions $port] \
                pg [list $power $ground]]
        }
    }

    # GROUP
    set variables [concat $sync IQ]
    set ones {}
    dict for {name value} [dict get $flop function] {
        if {$value} {
            lappend ones [string map {/ ""} $name]
        }
    }
    set used {}
    for {set k 0} {$k < [llength $variables]} {incr k} {
        foreach one $ones {
            set flipped [string replace $one $k $k [expr {1 - [string index $one $k]}]]
            if {$flipped ni $ones} {
                lappend used $k
                break
            }
        }
    }
    if {[llength $used] == 0} {
        error "[where $graph]: the next state of $cell is a constant"
    }
    set kept [lmap k $used {lindex $variables $k}]
    if {[lindex $kept end] ne "IQ"} {
        lappend kept IQ
        lappend used [expr {[llength $variables] - 1}]
    }
    set reduced {}
    foreach one $ones {
        lappend reduced [join [lmap k $used {string index $one $k}] ""]
    }
    set group [dict create type ff names {IQ IQ_N} \
        clocked_on [pin_level $clock [expr {$active eq "rise"}]] \
        next_state [expression $kept [lsort -unique $reduced]]]
    set clears {}
    set presets {}
    dict for {pin level} $asserted {
        if {[dict get $forced $pin]} {
            lappend presets [pin_level $pin $level]
        } else {
            lappend clears [pin_level $pin $level]
        }
    }
    if {[llength $clears] > 0} {
        dict set group clear [join $clears " | "]
    }
    if {[llength $presets] > 0} {
        dict set group preset [join $presets " | "]
    }
    if {[llength $clears] > 0 && [llength $presets] > 0} {
        set both [entries $table [dict merge $asserted [list $clock $pre]]]
        set first [lindex $both 0]
        set iq [expr {[lindex [dict get $first bits] $slave] ^ $polarity}]
        set iq_n [expr {1 - $iq}]
        dict for {output function} $functions {
            set value [dict get $first outputs $output]
            if {$function eq "IQ"} {
                set iq $value
            } else {
                set iq_n $value
            }
        }
        dict set group clear_preset_var1 [dict get {0 L 1 H X X} $iq]
        dict set group clear_preset_var2 [dict get {0 L 1 H X X} $iq_n]
        dict set context both_iq [expr {[lindex [dict get $first bits] $slave] ^ $polarity}]
    }

    # STORE
    set store {}
    foreach assignment [assignments $sync] {
        set zero [next_iq $flop $assignment 0]
        set one [next_iq $flop $assignment 1]
        if {$zero == $one && ![dict exists $store $zero]} {
            dict set store $zero [dict merge $assignment $quiet]
        }
    }
    if {![dict exists $store 0] || ![dict exists $store 1]} {
        error "[where $graph]: $cell cannot store both values at the clock edge"
    }
    set best ""
    foreach assignment [assignments $sync] {
        if {[next_iq $flop $assignment 0] == 1 && [next_iq $flop $assignment 1] == 1} {
            set distance 0
            foreach pin $sync {
                if {[dict get $assignment $pin] != [dict get $store 0 $pin]} {
                    incr distance
                }
            }
            if {$best eq "" || $distance < $best} {
                set best $distance
                dict set store 1 [dict merge $assignment $quiet]
            }
        }
    }
    set store [dict create 0 [dict get $store 0] 1 [dict get $store 1]]

    # CLOCK TO OUTPUT
    set arcs {}
    set clock_sides {}
    foreach assignment [assignments $sides_pins] {
        set side [dict merge $assignment $quiet]
        if {[capture $flop $data [list $side] 0] ne "" || [capture $flop $data [list $side] 1] ne ""} {
            lappend clock_sides $side
        }
    }
    if {[llength $clock_sides] == 0} {
        error "[where $graph]: no side state of $cell lets the clock change the output"
    }
    foreach output $outputs {
        set function [dict get $functions $output]
        set cases {}
        foreach side $clock_sides {
            lappend cases [dict create side $side edges [clock_edges $flop $data [list $side] $function]]
        }
        set edges [clock_edges $flop $data $clock_sides $function]
        if {[dict size $edges] < 2} {
            set edges [dict get [lindex $cases 0] edges]
        }
        lappend arcs [dict create pin $output related_pin $clock timing_type ${word}_edge \
            timing_sense non_unate edges $edges sides $clock_sides cases $cases]
    }

    # ASYNCHRONOUS TO OUTPUT
    set async_sides {}
    dict for {pin level} $asserted {
        set others [lsearch -all -inline -not -exact $inputs $pin]
        set free {}
        foreach other $others {
            if {![dict exists $asserted $other]} {
                lappend free $other
            }
        }
        set sides {}
        foreach assignment [assignments $free] {
            set side [dict merge $assignment [dict remove $quiet $pin]]
            set reachable 1
            set full [dict merge $side [list $pin [expr {1 - $level}]]]
            set wanted [expr {1 - [dict get $forced $pin]}]
            set entry [entry $context $full [stored_for $context [expr {$wanted ^ $polarity}]]]
            if {[lindex [dict get $entry bits] $slave] ne [expr {$wanted ^ $polarity}]} {
                set reachable 0
            }
            if {$reachable} {
                lappend sides $side
            }
        }
        dict set async_sides $pin $sides
        if {[llength $sides] == 0} {
            error "[where $graph]: $pin of $cell never changes the output"
        }
        foreach output $outputs {
            set values {}
            foreach entry [entries $table [dict merge $quiet [list $pin $level]]] {
                set value [dict get $entry outputs $output]
                if {$value ni $values} {
                    lappend values $value
                }
            }
            if {[llength $values] != 1 || $values eq "X"} {
                error "[where $graph]: $pin of $cell leaves $output at [join $values {, }]"
            }
            set type [expr {$values ? "preset" : "clear"}]
            set sense [expr {$level == $values ? "positive_unate" : "negative_unate"}]
            set edge [expr {$values ? "rise" : "fall"}]
            set related [expr {$level ? "rise" : "fall"}]
            set state [expr {[dict get $functions $output] eq "IQ" ? 1 - $values : $values}]
            set cases {}
            foreach side $sides {
                lappend cases [dict create side $side edges [dict create $edge \
                    [dict create related $related before $side state $state]]]
            }
            lappend arcs [dict create pin $output related_pin $pin timing_type $type timing_sense $sense \
                edges [dict get [lindex $cases 0] edges] sides $sides cases $cases]
        }
    }

    # CONSTRAINTS ON SYNCHRONOUS PINS
    foreach pin $sync {
        set others [lsearch -all -inline -not -exact $sync $pin]
        foreach kind {setup hold} {
            set sides {}
            set cases {}
            foreach assignment [assignments $others] {
                set side [dict merge $assignment $quiet]
                set edges {}
                foreach edge {rise fall} {
                    set new [expr {$edge eq "rise"}]
                    set old [expr {1 - $new}]
                    set state [constraint_state $flop $side $pin $old $new $kind]
                    if {$state ne ""} {
                        dict set edges $edge [dict create related $active before $side state $state]
                    }
                }
                if {[dict size $edges] > 0} {
                    lappend sides $side
                    lappend cases [dict create side $side edges $edges]
                }
            }
            if {[llength $sides] == 0} {
                error "[where $graph]: no side state of $cell lets $pin reach the stored bit"
            }
            lappend arcs [dict create pin $pin related_pin $clock timing_type ${kind}_$word \
                edges [dict get [lindex $cases 0] edges] sides $sides cases $cases]
        }
    }

    # RECOVERY, REMOVAL, PULSE WIDTHS, NON-SEQUENTIAL
    dict for {pin level} $asserted {
        set value [dict get $forced $pin]
        set release [expr {$level ? "fall" : "rise"}]
        set sides {}
        set cases {}
        foreach assignment [assignments $sync] {
            set side [dict merge $assignment [dict remove $quiet $pin]]
            if {[next_iq $flop $assignment $value] != $value} {
                lappend sides $side
                lappend cases [dict create side $side edges [dict create $release \
                    [dict create related $active before $side state $value]]]
            }
        }
        if {[llength $sides] == 0} {
            error "[where $graph]: no data of $cell changes the state that $pin forces"
        }
        foreach kind {recovery removal} {
            lappend arcs [dict create pin $pin related_pin $clock timing_type ${kind}_$word \
                edges [dict get [lindex $cases 0] edges] sides $sides cases $cases]
        }

        # asserting pulse
        set pulse [expr {$level ? "rise" : "fall"}]
        set sides [dict get $async_sides $pin]
        set cases {}
        foreach side $sides {
            lappend cases [dict create side $side edges [dict create $pulse \
                [dict create related $pulse before $side state [expr {1 - $value}]]]]
        }
        lappend arcs [dict create pin $pin related_pin $pin timing_type min_pulse_width \
            edges [dict get [lindex $cases 0] edges] sides $sides cases $cases]

        # release order against the other asynchronous pin
        dict for {other other_level} $asserted {
            if {$other eq $pin || [dict get $forced $other] == $value} {
                continue
            }
            set other_release [expr {$other_level ? "fall" : "rise"}]
            set other_word [expr {$other_release eq "rise" ? "rising" : "falling"}]
            set free [lsearch -all -inline -not -exact [lsearch -all -inline -not -exact $inputs $pin] $other]
            set sides {}
            set cases {}
            foreach side [assignments $free] {
                lappend sides $side
                lappend cases [dict create side $side edges [dict create $release \
                    [dict create related $other_release before $side state [dict get $context both_iq]]]]
            }
            foreach kind {setup hold} {
                lappend arcs [dict create pin $pin related_pin $other timing_type non_seq_${kind}_$other_word \
                    edges [dict get [lindex $cases 0] edges] sides $sides cases $cases]
            }
        }
    }

    # CLOCK PULSE WIDTH
    set cases {}
    foreach side $clock_sides {
        set edges {}
        foreach {pulse target} {rise 1 fall 0} {
            set choice [capture $flop $data [list $side] $target]
            if {$choice ne ""} {
                dict set edges $pulse [dict create related $pulse \
                    before [dict merge $side $choice] state [expr {1 - $target}]]
            }
        }
        lappend cases [dict create side $side edges $edges]
    }
    lappend arcs [dict create pin $clock related_pin $clock timing_type min_pulse_width \
        edges [dict get [lindex $cases 0] edges] sides $clock_sides cases $cases]

    # LEAKAGE STATES
    set leakage {}
    foreach assignment [assignments $inputs] {
        foreach iq {0 1} {
            set bit [expr {$iq ^ $polarity}]
            set entry [entry $context $assignment [stored_for $context $bit]]
            if {[lindex [dict get $entry bits] $slave] eq $bit} {
                lappend leakage [dict merge $assignment [list IQ $iq]]
            }
        }
    }

    set ordered [port_order $graph $arcs]
    dict create cell $cell kind flip_flop rails [dict get $graph rails] pins $pins group $group \
        store $store clock [dict create pin $clock active $active] arcs $ordered \
        leakage_states $leakage storage [storage_report $context]
}

# Edges of a clock-to-output arc for output FUNCTION under every side in
# SIDES, with the IQ before each edge.
proc ::isotau::discover::clock_edges {flop data sides function} {
    set edges {}
    foreach target {1 0} {
        set choice [capture $flop $data $sides $target]
        if {$choice eq ""} {
            continue
        }
        set rises [expr {($function eq "IQ") == $target}]
        set edge [expr {$rises ? "rise" : "fall"}]
        dict set edges $edge [dict create related [dict get $flop active] \
            before [dict merge [lindex $sides 0] $choice] state [expr {1 - $target}]]
    }
    set sorted {}
    foreach edge {rise fall} {
        if {[dict exists $edges $edge]} {
            dict set sorted $edge [dict get $edges $edge]
        }
    }
    return $sorted
}

# IQ before a constrained edge of PIN from OLD to NEW under SIDE. Setup
# prefers an IQ that the captured NEW value changes and OLD keeps, hold the
# other way round. Either serves when the preferred one does not exist (a
# data enable whose correct capture keeps IQ). Empty when PIN does not
# reach IQ under SIDE.
proc ::isotau::discover::constraint_state {flop side pin old new kind} {
    set orders [list [list $old $new] [list $new $old]]
    if {$kind eq "hold"} {
        set orders [lreverse $orders]
    }
    foreach order $orders {
        lassign $order keep take
        foreach iq {0 1} {
            set with_take [next_iq $flop [dict merge $side [list $pin $take]] $iq]
            set with_keep [next_iq $flop [dict merge $side [list $pin $keep]] $iq]
            if {$with_take != $iq && $with_keep == $iq} {
                return $iq
            }
        }
    }
    return ""
}

# Arcs grouped by pin in port order
proc ::isotau::discover::port_order {graph arcs} {
    set ordered {}
    foreach port [dict get $graph ports] {
        foreach arc $arcs {
            if {[dict get $arc pin] eq $port} {
                lappend ordered $arc
            }
        }
    }
    return $ordered
}

# LATCH
# Bit of the single latch from stored bit STORED under ASSIGNMENT (all inputs).
proc ::isotau::discover::latch_bit {context assignment stored} {
    lindex [dict get [entry $context $assignment [list $stored]] bits] 0
}

# A latch follows its data while its enable is at the transparent level and
# holds its bit at the other level. The opening edge carries the enable to
# output arc, transparency the data to output arcs, and the closing edge the
# constraints.
proc ::isotau::discover::latch_arcs {context} {
    set graph [dict get $context graph]
    set cell [dict get $graph cell]
    set inputs [dict get $graph inputs]
    set outputs [dict get $graph outputs]
    set latch [lindex [dict get $context latches] 0]
    set enable [dict get $latch enable]
    set transparent [dict get $latch transparent]
    set closed [expr {1 - $transparent}]
    set opens [dict get $latch opens]
    set closes [dict get $latch closes]
    set open_word [expr {$opens eq "rise" ? "rising" : "falling"}]
    set close_word [expr {$closes eq "rise" ? "rising" : "falling"}]
    set others [lsearch -all -inline -not -exact $inputs $enable]
    set power [dict get $graph power]
    set ground [dict get $graph ground]

    # TRANSPARENT AND CLOSED
    set follow {}
    foreach assignment [assignments $others] {
        set full [dict merge $assignment [list $enable $transparent]]
        set values [lsort -unique [list [latch_bit $context $full 0] [latch_bit $context $full 1]]]
        if {[llength $values] != 1 || $values eq "X"} {
            error "[where $graph]: the latch of $cell does not follow its inputs while $enable is $transparent\
                ([list $assignment] gives [join $values {, }])"
        }
        dict set follow [key $others $assignment] $values
        set full [dict merge $assignment [list $enable $closed]]
        foreach stored {0 1} {
            if {[latch_bit $context $full $stored] ne $stored} {
                error "not built yet: $cell forces its latch while $enable is $closed ([list $assignment]);\
                    asynchronous pins of latches are not handled"
            }
        }
    }

    # DATA PINS AND POLARITY
    set data {}
    foreach pin $others {
        foreach assignment [assignments $others] {
            set low [dict get $follow [key $others [dict merge $assignment [list $pin 0]]]]
            set high [dict get $follow [key $others [dict merge $assignment [list $pin 1]]]]
            if {$low != $high} {
                lappend data $pin
                break
            }
        }
    }
    if {[llength $data] == 0} {
        error "[where $graph]: the latch of $cell stores a constant"
    }
    foreach pin $others {
        if {$pin ni $data} {
            error "[where $graph]: input $pin of $cell does not reach the latch"
        }
    }
    set all_high {}
    foreach pin $others {
        dict set all_high $pin 1
    }
    set polarity [expr {[dict get $follow [key $others $all_high]] ? 0 : 1}]
    set ones {}
    dict for {word value} $follow {
        if {$value ^ $polarity} {
            lappend ones $word
        }
    }

    # OUTPUT FUNCTIONS
    set functions [output_functions $graph [entries [dict get $context table] {}] 0 $polarity]

    # PINS AND GROUP
    set pins {}
    foreach port [dict get $graph ports] {
        if {$port eq $enable} {
            dict set pins $port [dict create direction input role clock pg [list $power $ground]]
        } elseif {$port in $others} {
            dict set pins $port [dict create direction input role data pg [list $power $ground]]
        } elseif {$port in $outputs} {
            dict set pins $port [dict create direction output function [dict get $functions $port] \
                pg [list $power $ground]]
        }
    }
    set group [dict create type latch names {IQ IQ_N} enable [pin_level $enable $transparent] \
        data_in [expression $others $ones]]

    # STORE
    # Data levels that write each IQ through an open latch, the second as
    # close to the first as the function allows.
    set store {}
    foreach assignment [assignments $others] {
        set iq [expr {[dict get $follow [key $others $assignment]] ^ $polarity}]
        if {![dict exists $store $iq]} {
            dict set store $iq $assignment
        }
    }
    if {![dict exists $store 0] || ![dict exists $store 1]} {
        error "[where $graph]: $cell cannot store both values"
    }
    set best ""
    foreach assignment [assignments $others] {
        if {([dict get $follow [key $others $assignment]] ^ $polarity) != 1} {
            continue
        }
        set distance 0
        foreach pin $others {
            if {[dict get $assignment $pin] != [dict get $store 0 $pin]} {
                incr distance
            }
        }
        if {$best eq "" || $distance < $best} {
            set best $distance
            dict set store 1 $assignment
        }
    }
    set store [dict create 0 [dict get $store 0] 1 [dict get $store 1]]

    # ENABLE TO OUTPUT
    set arcs {}
    foreach output $outputs {
        set edges {}
        foreach target {1 0} {
            set rises [expr {([dict get $functions $output] eq "IQ") == $target}]
            dict set edges [expr {$rises ? "rise" : "fall"}] [dict create related $opens \
                before [dict get $store $target] state [expr {1 - $target}]]
        }
        set edges [dict create rise [dict get $edges rise] fall [dict get $edges fall]]
        lappend arcs [dict create pin $output related_pin $enable timing_type ${open_word}_edge \
            timing_sense non_unate edges $edges sides {{}} cases [list [dict create side {} edges $edges]]]
    }

    # DATA TO OUTPUT WHILE TRANSPARENT
    foreach output $outputs {
        foreach pin $data {
            set rest [lsearch -all -inline -not -exact $others $pin]
            set senses {}
            set sides {}
            set cases {}
            foreach assignment [assignments $rest] {
                set low [dict get $follow [key $others [dict merge $assignment [list $pin 0]]]]
                set high [dict get $follow [key $others [dict merge $assignment [list $pin 1]]]]
                if {$low == $high} {
                    continue
                }
                # output level with the pin high, as IQ and then as the output
                set iq_high [expr {$high ^ $polarity}]
                set out_high [expr {[dict get $functions $output] eq "IQ" ? $iq_high : 1 - $iq_high}]
                set sense [expr {$out_high ? "positive_unate" : "negative_unate"}]
                if {$sense ni $senses} {
                    lappend senses $sense
                }
                set side [dict merge $assignment [list $enable $transparent]]
                set edges {}
                foreach output_edge {rise fall} {
                    set out_after [expr {$output_edge eq "rise"}]
                    set pin_after [expr {$out_after == $out_high ? 1 : 0}]
                    set iq_after [expr {[dict get $functions $output] eq "IQ" ? $out_after : 1 - $out_after}]
                    dict set edges $output_edge [dict create related [expr {$pin_after ? "rise" : "fall"}] \
                        before $side state [expr {1 - $iq_after}]]
                }
                lappend sides $side
                lappend cases [dict create side $side edges $edges]
            }
            set sense [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
            lappend arcs [dict create pin $output related_pin $pin timing_type combinational \
                timing_sense $sense edges [dict get [lindex $cases 0] edges] sides $sides cases $cases]
        }
    }

    # CONSTRAINTS AT THE CLOSING EDGE
    # The state before a data edge is the one that its first level wrote.
    foreach pin $data {
        set rest [lsearch -all -inline -not -exact $others $pin]
        set sides {}
        set cases {}
        foreach assignment [assignments $rest] {
            set low [expr {[dict get $follow [key $others [dict merge $assignment [list $pin 0]]]] ^ $polarity}]
            set high [expr {[dict get $follow [key $others [dict merge $assignment [list $pin 1]]]] ^ $polarity}]
            if {$low == $high} {
                continue
            }
            lappend sides $assignment
            lappend cases [dict create side $assignment edges [dict create \
                rise [dict create related $closes before $assignment state $low] \
                fall [dict create related $closes before $assignment state $high]]]
        }
        foreach kind {setup hold} {
            lappend arcs [dict create pin $pin related_pin $enable timing_type ${kind}_$close_word \
                edges [dict get [lindex $cases 0] edges] sides $sides cases $cases]
        }
    }

    # PULSE WIDTH OF THE TRANSPARENT PHASE
    set pulse [expr {$transparent ? "rise" : "fall"}]
    set edges [dict create $pulse [dict create related $pulse before [dict get $store 1] state 0]]
    lappend arcs [dict create pin $enable related_pin $enable timing_type min_pulse_width \
        edges $edges sides {{}} cases [list [dict create side {} edges $edges]]]

    # LEAKAGE STATES
    set leakage {}
    foreach assignment [assignments $inputs] {
        foreach iq {0 1} {
            set bit [expr {$iq ^ $polarity}]
            if {[latch_bit $context $assignment $bit] eq $bit} {
                lappend leakage [dict merge $assignment [list IQ $iq]]
            }
        }
    }

    set ordered [port_order $graph $arcs]
    dict create cell $cell kind latch rails [dict get $graph rails] pins $pins group $group \
        store $store clock [dict create pin $enable active $closes opens $opens] arcs $ordered \
        leakage_states $leakage storage [storage_report $context]
}

# PUBLIC
# The reader types a model found in no card by its name (nfet, pfet) only,
# which serves hand-written netlists but never an arc file.
proc ::isotau::discover::cell {netlist} {
    if {[dict exists $netlist guessed]} {
        foreach device [dict get $netlist devices] {
            set name [dict get $device name]
            if {$name in [dict get $netlist guessed]} {
                error "[Line $netlist $name]: [::isotau::spice::unresolved $name [dict get $device model]]"
            }
        }
    }
    set context [analyse $netlist]
    set cell [dict get $context graph cell]
    switch -- [dict get $context kind] {
        flip_flop {
            set arcs [flop_arcs [flop $context]]
        }
        latch {
            set arcs [latch_arcs $context]
        }
        default {
            error "not built yet: [dict get $context kind] arcs of $cell (on [dict get $context clock])"
        }
    }
    set passive [passive $netlist]
    if {[llength $passive] > 0} {
        dict set arcs passive $passive
    }
    return $arcs
}

# ARC FILES
namespace eval ::isotau::discover {
    variable header "# generated by isotau discover"
    variable required {cell kind rails pins group store clock arcs leakage_states}
    variable arc_keys {pin related_pin timing_type edges sides}
}

proc ::isotau::discover::write {arcs file} {
    variable header
    set lines [list "$header from the netlist of [dict get $arcs cell]"]
    dict for {key value} $arcs {
        switch -- $key {
            pins {
                lappend lines "$key \{"
                dict for {pin info} $value {
                    lappend lines "    [list $pin $info]"
                }
                lappend lines "\}"
            }
            arcs - leakage_states - passive {
                lappend lines "$key \{"
                foreach item $value {
                    lappend lines "    [list $item]"
                }
                lappend lines "\}"
            }
            default {
                lappend lines [list $key $value]
            }
        }
    }
    file mkdir [file dirname $file]
    set temporary $file.[pid].[clock microseconds]
    set channel [open $temporary w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force -- $temporary $file
}

proc ::isotau::discover::read {file} {
    variable header
    variable required
    variable arc_keys
    if {![file exists $file]} {
        error "$file: no such arc file"
    }
    set channel [open $file r]
    set text [::read $channel]
    close $channel
    set lines [split $text \n]
    if {![string match "$header*" [lindex $lines 0]]} {
        error "$file:1: not an arc file of isotau discover"
    }

    # one key and value per complete chunk
    set arcs {}
    set chunk ""
    set first 0
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {$chunk eq "" && [string trim $line] eq ""} {
            continue
        }
        if {$chunk eq ""} {
            set first $number
        }
        append chunk $line \n
        if {![info complete $chunk]} {
            continue
        }
        if {[catch {llength $chunk} count] || $count != 2} {
            error "$file:$first: expected a key and a value"
        }
        lassign $chunk key value
        if {[dict exists $arcs $key]} {
            error "$file:$first: key $key appears twice"
        }
        dict set arcs $key $value
        set chunk ""
    }
    if {$chunk ne ""} {
        error "$file:$first: unbalanced braces from here to the end"
    }

    # SHAPE
    foreach key $required {
        if {![dict exists $arcs $key]} {
            error "$file: no $key"
        }
    }
    if {[dict get $arcs kind] ni {flip_flop latch clock_gate}} {
        error "$file: kind '[dict get $arcs kind]' is not flip_flop, latch or clock_gate"
    }
    foreach key {rails pins group store clock} {
        if {[catch {dict size [dict get $arcs $key]}]} {
            error "$file: $key is not a dictionary"
        }
        dict set arcs $key [dict create {*}[dict get $arcs $key]]
    }
    dict for {pin info} [dict get $arcs pins] {
        if {[catch {dict get $info direction} direction] || $direction ni {input output}} {
            error "$file: pin $pin has no direction input or output"
        }
    }
    foreach key {pin active} {
        if {![dict exists $arcs clock $key]} {
            error "$file: clock has no $key"
        }
    }
    set checked {}
    set index 0
    foreach arc [dict get $arcs arcs] {
        if {[catch {dict size $arc}]} {
            error "$file: arc $index is not a dictionary"
        }
        foreach key $arc_keys {
            if {![dict exists $arc $key]} {
                error "$file: arc $index ([dict get $arc pin]) has no $key"
            }
        }
        foreach pin [list [dict get $arc pin] [dict get $arc related_pin]] {
            if {![dict exists $arcs pins $pin]} {
                error "$file: arc $index names pin $pin, which is not in pins"
            }
        }
        lappend checked [dict create {*}$arc]
        incr index
    }
    dict set arcs arcs $checked
    foreach state [dict get $arcs leakage_states] {
        if {[catch {dict get $state IQ}]} {
            error "$file: leakage state [list $state] has no IQ"
        }
    }
    dict set arcs leakage_states [lmap state [dict get $arcs leakage_states] {dict create {*}$state}]
    return $arcs
}
