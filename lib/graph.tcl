package provide isotau::graph 1.0

namespace eval ::isotau::graph {
    variable cycle_limit 200    ;# elementary cycles of one component graph
    variable chain_depth 3      ;# devices in a clocked stack, each side
}

# DEVICES
proc ::isotau::graph::where {netlist} {
    return "[dict get $netlist file]:[dict get $netlist line]"
}

proc ::isotau::graph::devices {netlist} {
    set found {}
    foreach device [dict get $netlist devices] {
        set type [dict get $device type]
        if {$type ni {n p}} {
            error "[where $netlist]: device [dict get $device name] has type '$type', not n or p"
        }
        dict set found [dict get $device name] $device
    }
    return $found
}

# PORTS AND RAILS
proc ::isotau::graph::port_uses {netlist} {
    set usage {}
    foreach port [dict get $netlist ports] {
        dict set usage $port {}
    }
    foreach device [dict get $netlist devices] {
        set type [dict get $device type]
        foreach terminal {d s} {
            set node [dict get $device $terminal]
            if {[dict exists $usage $node]} {
                dict lappend usage $node channel_$type
            }
        }
        if {[dict exists $usage [dict get $device g]]} {
            dict lappend usage [dict get $device g] gate
        }
        if {[dict exists $usage [dict get $device b]]} {
            dict lappend usage [dict get $device b] bulk_$type
        }
    }
    return $usage
}

# Supplies touch channels of one device type only and never a gate. Wells
# are bulk terminals.
proc ::isotau::graph::ports {netlist} {
    set cell [dict get $netlist cell]
    set usage [port_uses $netlist]

    set rails {}
    set inputs {}
    set outputs {}
    set power {}
    set ground {}
    dict for {port uses} $usage {
        set uses [lsort -unique $uses]
        if {[llength $uses] == 0} {
            error "[where $netlist]: port $port of $cell reaches no device"
        }
        set channel [lsearch -all -inline $uses channel_*]
        set bulk [lsearch -all -inline $uses bulk_*]
        set gate [expr {"gate" in $uses}]
        if {[llength $bulk] > 0 && [llength $bulk] == [llength $uses]} {
            if {[llength $bulk] > 1} {
                error "[where $netlist]: port $port of $cell is the bulk of both nfets and pfets"
            }
            dict set rails $port [expr {$bulk eq "bulk_p" ? "nwell" : "pwell"}]
            continue
        }
        if {!$gate && [llength $channel] == 1} {
            if {$channel eq "channel_p"} {
                if {"bulk_n" in $bulk} {
                    error "[where $netlist]: supply $port of $cell is also the bulk of nfets"
                }
                dict set rails $port primary_power
                lappend power $port
            } else {
                if {"bulk_p" in $bulk} {
                    error "[where $netlist]: supply $port of $cell is also the bulk of pfets"
                }
                dict set rails $port primary_ground
                lappend ground $port
            }
            continue
        }
        if {[llength $bulk] > 0} {
            error "[where $netlist]: port $port of $cell is a bulk terminal and also [join [lsearch -all -inline -not $uses bulk_*] {, }]"
        }
        if {[llength $channel] == 0} {
            lappend inputs $port
        } else {
            lappend outputs $port
        }
    }
    if {[llength $power] != 1} {
        error "[where $netlist]: $cell has [llength $power] power rails ([join $power { }]), not one"
    }
    if {[llength $ground] != 1} {
        error "[where $netlist]: $cell has [llength $ground] ground rails ([join $ground { }]), not one"
    }

    # rails in the order power, ground, nwell, pwell
    set ordered {}
    foreach type {primary_power primary_ground nwell pwell} {
        dict for {port kind} $rails {
            if {$kind eq $type} {
                dict set ordered $port $kind
            }
        }
    }
    dict create rails $ordered power [lindex $power 0] ground [lindex $ground 0] \
        inputs $inputs outputs $outputs
}

# CHANNEL-CONNECTED COMPONENTS
# Drain and source nodes joined, rails and input ports cut.
proc ::isotau::graph::components {netlist cut} {
    set parent {}
    set order {}
    foreach device [dict get $netlist devices] {
        set nodes {}
        foreach terminal {d s} {
            set node [dict get $device $terminal]
            if {$node ni $cut} {
                lappend nodes $node
                if {![dict exists $parent $node]} {
                    dict set parent $node $node
                    lappend order $node
                }
            }
        }
        if {[llength $nodes] == 2} {
            set a [find_root parent [lindex $nodes 0]]
            set b [find_root parent [lindex $nodes 1]]
            if {$a ne $b} {
                dict set parent $b $a
            }
        }
    }

    # number components by first appearance
    set ids {}
    set component_of {}
    set members {}
    foreach node $order {
        set root [find_root parent $node]
        if {![dict exists $ids $root]} {
            dict set ids $root c[dict size $ids]
        }
        set id [dict get $ids $root]
        dict set component_of $node $id
        dict lappend members $id $node
    }
    set result {}
    dict for {id nodes} $members {
        dict set result $id [dict create nodes $nodes devices {} gates {}]
    }
    foreach device [dict get $netlist devices] {
        foreach terminal {d s} {
            set node [dict get $device $terminal]
            if {[dict exists $component_of $node]} {
                set id [dict get $component_of $node]
                if {[dict get $device name] ni [dict get $result $id devices]} {
                    dict with result $id {
                        lappend devices [dict get $device name]
                        if {[dict get $device g] ni $gates} {
                            lappend gates [dict get $device g]
                        }
                    }
                }
                break
            }
        }
    }
    list $result $component_of
}

proc ::isotau::graph::find_root {parent_name node} {
    upvar 1 $parent_name parent
    while {[dict get $parent $node] ne $node} {
        set node [dict get $parent $node]
    }
    return $node
}

# Component A drives B when a node of A is a gate of a device in B.
proc ::isotau::graph::edges {components component_of} {
    set edges {}
    dict for {id info} $components {
        dict set edges $id {}
    }
    dict for {id info} $components {
        foreach gate [dict get $info gates] {
            if {[dict exists $component_of $gate]} {
                set from [dict get $component_of $gate]
                dict set edges $from [lsort -unique [concat [dict get $edges $from] $id]]
            }
        }
    }
    return $edges
}

# INVERTERS, TRANSMISSION GATES, CLOCKED STACKS
proc ::isotau::graph::inverters {devices power ground} {
    set pull_up {}
    dict for {name device} $devices {
        if {[dict get $device type] eq "p"} {
            set other [other_end $device $power]
            if {$other ne ""} {
                dict lappend pull_up [list [dict get $device g] $other] $name
            }
        }
    }
    set found {}
    dict for {name device} $devices {
        if {[dict get $device type] eq "n"} {
            set other [other_end $device $ground]
            if {$other ne "" && [dict exists $pull_up [list [dict get $device g] $other]]} {
                set pair [list in [dict get $device g] out $other]
                if {$pair ni $found} {
                    lappend found $pair
                }
            }
        }
    }
    return $found
}

proc ::isotau::graph::other_end {device node} {
    if {[dict get $device d] eq $node && [dict get $device s] ne $node} {
        return [dict get $device s]
    }
    if {[dict get $device s] eq $node && [dict get $device d] ne $node} {
        return [dict get $device d]
    }
    return ""
}

proc ::isotau::graph::complementary {inverters a b} {
    foreach pair $inverters {
        if {([dict get $pair in] eq $a && [dict get $pair out] eq $b)
                || ([dict get $pair in] eq $b && [dict get $pair out] eq $a)} {
            return 1
        }
    }
    return 0
}

# An nfet and a pfet between the same two nodes.
proc ::isotau::graph::transmission_gates {devices rails inverters} {
    set by_pair {}
    dict for {name device} $devices {
        set pair [lsort [list [dict get $device d] [dict get $device s]]]
        if {[lindex $pair 0] in $rails || [lindex $pair 1] in $rails} {
            continue
        }
        dict lappend by_pair $pair $name
    }
    set found {}
    dict for {pair names} $by_pair {
        foreach n $names {
            if {[dict get $devices $n type] ne "n"} {
                continue
            }
            foreach p $names {
                if {[dict get $devices $p type] ne "p"} {
                    continue
                }
                set gn [dict get $devices $n g]
                set gp [dict get $devices $p g]
                lappend found [dict create n $n p $p a [lindex $pair 0] b [lindex $pair 1] \
                    gn $gn gp $gp complementary [complementary $inverters $gn $gp]]
            }
        }
    }
    return $found
}

# Series chains of one device type from NODE to RAIL, up to chain_depth
# devices, through nodes that are neither ports nor rails and that reach
# devices of that type only.
proc ::isotau::graph::chains {devices type node rail stops} {
    variable chain_depth
    set mixed {}
    dict for {name device} $devices {
        foreach terminal {d s} {
            dict lappend mixed [dict get $device $terminal] [dict get $device type]
        }
    }
    set found {}
    set paths [list [list $node {}]]
    for {set depth 0} {$depth < $chain_depth} {incr depth} {
        set next {}
        foreach path $paths {
            lassign $path at used
            dict for {name device} $devices {
                if {[dict get $device type] ne $type || $name in $used} {
                    continue
                }
                set other [other_end $device $at]
                if {$other eq "" || $other eq $node} {
                    continue
                }
                if {$other eq $rail} {
                    lappend found [concat $used $name]
                } elseif {$other ni $stops && [lsort -unique [dict get $mixed $other]] eq $type} {
                    lappend next [list $other [concat $used $name]]
                }
            }
        }
        set paths $next
    }
    return $found
}

# A node pulled up and down through series stacks in which a pfet and an
# nfet are gated by complementary signals and the stacks share another gate.
proc ::isotau::graph::clocked_inverters {devices ports power ground inverters} {
    set stops [concat $ports [list $power $ground]]
    set outputs {}
    dict for {name device} $devices {
        foreach terminal {d s} {
            set node [dict get $device $terminal]
            if {$node ni $stops && $node ni $outputs} {
                lappend outputs $node
            }
        }
    }
    set found {}
    foreach node $outputs {
        set ups [chains $devices p $node $power $stops]
        set downs [chains $devices n $node $ground $stops]
        foreach up $ups {
            foreach down $downs {
                if {[llength $up] < 2 || [llength $down] < 2} {
                    continue
                }
                set entry [clocked_pair $devices $inverters $node $up $down]
                if {$entry ne "" && $entry ni $found} {
                    lappend found $entry
                }
            }
        }
    }
    return $found
}

proc ::isotau::graph::clocked_pair {devices inverters node up down} {
    foreach p $up {
        foreach n $down {
            set gp [dict get $devices $p g]
            set gn [dict get $devices $n g]
            if {![complementary $inverters $gp $gn]} {
                continue
            }
            set rest_up {}
            foreach device $up {
                if {$device ne $p} {
                    lappend rest_up [dict get $devices $device g]
                }
            }
            set rest_down {}
            foreach device $down {
                if {$device ne $n} {
                    lappend rest_down [dict get $devices $device g]
                }
            }
            set data {}
            foreach gate $rest_up {
                if {$gate in $rest_down} {
                    lappend data $gate
                }
            }
            if {[llength $data] > 0} {
                return [dict create out $node p $p n $n gp $gp gn $gn data [lsort -unique $data] \
                    up $up down $down]
            }
        }
    }
    return ""
}

# STORAGE LOOPS
# Elementary cycles of the component graph, each started at its lowest
# component.
proc ::isotau::graph::cycles {edges} {
    variable cycle_limit
    set names [dict keys $edges]
    set found {}
    foreach start $names {
        set rank [lsearch -exact $names $start]
        set stack [list [list $start [list $start]]]
        while {[llength $stack] > 0} {
            lassign [lindex $stack end] at path
            set stack [lrange $stack 0 end-1]
            foreach next [dict get $edges $at] {
                if {$next eq $start} {
                    lappend found $path
                    if {[llength $found] > $cycle_limit} {
                        error "component graph has more than $cycle_limit cycles"
                    }
                } elseif {[lsearch -exact $names $next] > $rank && $next ni $path} {
                    lappend stack [list $next [concat $path $next]]
                }
            }
        }
    }
    return $found
}

proc ::isotau::graph::loops {components component_of edges tgates clocked} {
    set loops {}
    foreach cycle [cycles $edges] {
        set nodes {}
        set count [llength $cycle]
        for {set k 0} {$k < $count} {incr k} {
            set from [lindex $cycle $k]
            set to [lindex $cycle [expr {($k + 1) % $count}]]
            foreach gate [dict get $components $to gates] {
                if {[dict exists $component_of $gate] && [dict get $component_of $gate] eq $from
                        && $gate ni $nodes} {
                    lappend nodes $gate
                }
            }
        }

        # breakers and their control nodes outside the loop
        set members {}
        foreach id $cycle {
            lappend members {*}[dict get $components $id devices]
        }
        set breakers {}
        set controls {}
        foreach gate $tgates {
            if {[dict get $gate n] in $members && [list tgate [dict get $gate n] [dict get $gate p]] ni $breakers} {
                lappend breakers [list tgate [dict get $gate n] [dict get $gate p]]
                lappend controls [dict get $gate gn] [dict get $gate gp]
            }
        }
        foreach stack $clocked {
            if {[dict get $stack p] in $members && [list clocked [dict get $stack p] [dict get $stack n]] ni $breakers} {
                lappend breakers [list clocked [dict get $stack p] [dict get $stack n]]
                lappend controls [dict get $stack gp] [dict get $stack gn]
            }
        }
        set outside {}
        foreach node [lsort -unique $controls] {
            if {![dict exists $component_of $node] || [dict get $component_of $node] ni $cycle} {
                lappend outside $node
            }
        }
        lappend loops [dict create components $cycle nodes $nodes breakers $breakers controls $outside]
    }
    return $loops
}

# Input pins in the fan-in of NODE, through the gates of the components.
proc ::isotau::graph::fan_in {graph node} {
    set inputs [dict get $graph inputs]
    set component_of [dict get $graph component_of]
    set pins {}
    set seen {}
    set queue [list $node]
    while {[llength $queue] > 0} {
        set queue [lassign $queue at]
        if {$at in $inputs} {
            if {$at ni $pins} {
                lappend pins $at
            }
            continue
        }
        if {![dict exists $component_of $at]} {
            continue
        }
        set id [dict get $component_of $at]
        if {[dict exists $seen $id]} {
            continue
        }
        dict set seen $id 1
        lappend queue {*}[dict get $graph components $id gates]
    }
    return $pins
}

# WHOLE GRAPH
proc ::isotau::graph::build {netlist} {
    set devices [devices $netlist]
    set ports [ports $netlist]
    set power [dict get $ports power]
    set ground [dict get $ports ground]
    set rails [dict keys [dict get $ports rails]]
    set cut [concat $rails [dict get $ports inputs]]
    lassign [components $netlist $cut] components component_of
    set edges [edges $components $component_of]
    set inverters [inverters $devices $power $ground]
    set tgates [transmission_gates $devices $rails $inverters]
    set clocked [clocked_inverters $devices [dict get $netlist ports] $power $ground $inverters]
    set loops [loops $components $component_of $edges $tgates $clocked]
    dict create cell [dict get $netlist cell] file [dict get $netlist file] line [dict get $netlist line] \
        ports [dict get $netlist ports] rails [dict get $ports rails] power $power ground $ground \
        inputs [dict get $ports inputs] outputs [dict get $ports outputs] \
        devices $devices components $components component_of $component_of edges $edges \
        inverters $inverters tgates $tgates clocked $clocked loops $loops
}

# LOOP SCAN
# Loops of any cell, whatever its supplies (a level shifter has two, a
# keep-alive buffer leaves VPWR unused). A port on channels of one type and
# no gate is a supply, a port on bulks only is a well, and an unused port is
# left out. Transistors with drain and source on one node (the decaps) carry
# no current between nodes and are dropped.
proc ::isotau::graph::loop_scan {netlist} {
    dict set netlist devices [lmap device [dict get $netlist devices] {
        if {[dict get $device d] eq [dict get $device s]} {
            continue
        }
        set device
    }]
    set devices [devices $netlist]
    set power {}
    set ground {}
    set wells {}
    set inputs {}
    dict for {port uses} [port_uses $netlist] {
        set uses [lsort -unique $uses]
        set channel [lsearch -all -inline $uses channel_*]
        set gate [expr {"gate" in $uses}]
        if {[llength $uses] == 0} {
            continue
        }
        if {[llength $channel] == 0 && !$gate} {
            lappend wells $port
        } elseif {!$gate && $channel eq "channel_p"} {
            lappend power $port
        } elseif {!$gate && $channel eq "channel_n"} {
            lappend ground $port
        } elseif {[llength $channel] == 0} {
            lappend inputs $port
        }
    }
    set rails [concat $power $ground $wells]
    lassign [components $netlist [concat $rails $inputs]] components component_of
    set edges [edges $components $component_of]

    # breakers against every pair of supplies
    set inverters {}
    set clocked {}
    foreach up $power {
        foreach down $ground {
            foreach pair [inverters $devices $up $down] {
                if {$pair ni $inverters} {
                    lappend inverters $pair
                }
            }
        }
    }
    foreach up $power {
        foreach down $ground {
            foreach stack [clocked_inverters $devices [concat [dict get $netlist ports] $rails] $up $down $inverters] {
                if {$stack ni $clocked} {
                    lappend clocked $stack
                }
            }
        }
    }
    set tgates [transmission_gates $devices $rails $inverters]
    dict create cell [dict get $netlist cell] power $power ground $ground wells $wells inputs $inputs \
        loops [loops $components $component_of $edges $tgates $clocked]
}
