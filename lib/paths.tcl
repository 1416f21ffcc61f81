package require Tcl 8.6
package require isotau::deck
package require isotau::ngspice
package require isotau::spice
package require isotau::corner
package require isotau::liberty
package provide isotau::paths 1.0

namespace eval ::isotau::paths {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # CONDITIONS
    # In the library's units (ns, pF). The same figures go to OpenSTA and to
    # the ngspice deck.
    variable period 4.0        ;# ns
    variable slew 0.1          ;# ns, 20 to 80%, every input port
    variable wire_load 0.005   ;# pF on each internal net
    variable output_load 0.01  ;# pF on each output port
    variable limit_pct 10.0

    # Rise and fall of each clock as fractions of the period. clk_latch drives
    # GATE_N, so the latch opens with the launching edge of clk and is
    # transparent when the first flop's new data reaches it.
    variable clocks {
        clk       {0.0 0.5}
        clk_latch {0.5 1.0}
    }

    # Launching and capturing pins of each netlist in sta/
    variable paths {
        flop_flop       {launch U1/CLK capture U2/D}
        flop_latch_flop {launch U1/CLK capture U3/D}
    }

    variable rails {VPWR 1 VPB 1 VGND 0 VNB 0}
    variable step 2e-12        ;# s, maximum step
    variable reltol 1e-4
    variable settle_pct 5.0    ;# capturing pin within this of its rail, % of supply

    namespace export read_verilog pin_net library_terms clock_wave deck simulate arrivals sta_run \
        sta_check sta_section error_of worst judge report_text time_path check
}

# STRUCTURAL VERILOG
# Named connections only, scalar nets, one module a file.
proc ::isotau::paths::read_verilog {file} {
    if {![file isfile $file]} {
        error "paths: netlist $file not found"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel

    regsub -all {/\*.*?\*/} $text " " text
    regsub -all -line {//.*$} $text "" text
    set ends [regexp -all {\mendmodule\M} $text]
    if {$ends != 1} {
        error "paths: $file has $ends endmodule lines, not one"
    }
    set text [string trim [regsub {\mendmodule\M} $text ""]]

    set design [dict create file $file module "" ports {} inputs {} outputs {} wires {} instances {}]
    foreach statement [lrange [split $text ";"] 0 end-1] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {[regexp {^module (\w+) ?\(([^()]*)\)$} $statement -> name ports]} {
            if {[dict get $design module] ne ""} {
                error "paths: $file holds a second module $name"
            }
            dict set design module $name
            dict set design ports [Names $ports $file $statement]
        } elseif {[regexp {^(input|output|wire) (.+)$} $statement -> kind names]} {
            dict lappend design ${kind}s {*}[Names $names $file $statement]
        } elseif {[regexp {^(\w+) (\w+) ?\((.*)\)$} $statement -> cell instance connections]} {
            if {[dict exists $design instances $instance]} {
                error "paths: $file names instance $instance twice"
            }
            set pins {}
            foreach {- pin net} [regexp -all -inline {\.(\w+) ?\( ?(\w+) ?\)} $connections] {
                if {[dict exists $pins $pin]} {
                    error "paths: $file instance $instance connects $pin twice"
                }
                dict set pins $pin $net
            }
            set rest [regsub -all {\.(\w+) ?\( ?(\w+) ?\)} $connections ""]
            if {[string trim [string map {, ""} $rest]] ne "" || [dict size $pins] == 0} {
                error "paths: $file instance $instance: connections '$connections' do not parse"
            }
            dict set design instances $instance [dict create cell $cell pins $pins]
        } elseif {$statement ne ""} {
            error "paths: $file: statement '$statement' does not parse"
        }
    }
    if {[string trim [lindex [split $text ";"] end]] ne ""} {
        error "paths: $file ends without a semicolon after '[string trim [lindex [split $text ";"] end]]'"
    }

    # NETS
    if {[dict get $design module] eq ""} {
        error "paths: $file holds no module"
    }
    set declared [concat [dict get $design inputs] [dict get $design outputs]]
    if {[lsort [dict get $design ports]] ne [lsort $declared]} {
        error "paths: $file ports ([dict get $design ports]) are not its inputs and outputs ($declared)"
    }
    lappend declared {*}[dict get $design wires]
    if {[llength [lsort -unique $declared]] != [llength $declared]} {
        error "paths: $file declares a net twice"
    }
    dict for {instance entry} [dict get $design instances] {
        dict for {pin net} [dict get $entry pins] {
            if {$net ni $declared} {
                error "paths: $file instance $instance pin $pin is on undeclared net $net"
            }
        }
    }
    if {[dict size [dict get $design instances]] == 0} {
        error "paths: $file has no instances"
    }
    return $design
}

proc ::isotau::paths::Names {text file statement} {
    set names {}
    foreach name [split $text ,] {
        set name [string trim $name]
        if {![regexp {^[A-Za-z_]\w*$} $name]} {
            error "paths: $file: '$name' in '$statement' is not a scalar net name"
        }
        lappend names $name
    }
    return $names
}

# "U2/D" to the net on that pin
proc ::isotau::paths::pin_net {design pin} {
    if {![regexp {^(\w+)/(\w+)$} $pin -> instance name]} {
        error "paths: '$pin' is not INSTANCE/PIN"
    }
    if {![dict exists $design instances $instance]} {
        error "paths: [dict get $design file] has no instance $instance"
    }
    if {![dict exists $design instances $instance pins $name]} {
        error "paths: instance $instance of [dict get $design file] has no pin $name connected"
    }
    dict get $design instances $instance pins $name
}

# LIBRARY UNITS AND THRESHOLDS
# {time capacitance threshold span}: unit scales to SI, the delay threshold
# and the slew span as fractions of the supply.
proc ::isotau::paths::library_terms {library} {
    set header [::isotau::liberty::header $library]
    set time [::isotau::liberty::unit_scale [::isotau::liberty::attribute $header time_unit] time]
    set load [::isotau::liberty::complex_values $header capacitive_load_unit]
    if {[llength $load] != 1} {
        error "paths: $library has no single capacitive_load_unit"
    }
    set capacitance [::isotau::liberty::unit_scale [lindex $load 0] capacitance]
    set thresholds {}
    foreach name {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall} {
        lappend thresholds [::isotau::liberty::Number [::isotau::liberty::attribute $header $name] "$library $name"]
    }
    if {[llength [lsort -unique -real $thresholds]] != 1} {
        error "paths: $library delay thresholds differ ($thresholds), and the deck measures at one level"
    }
    set spans {}
    foreach edge {rise fall} {
        set low [::isotau::liberty::Number [::isotau::liberty::attribute $header slew_lower_threshold_pct_$edge] "$library slew_lower_threshold_pct_$edge"]
        set high [::isotau::liberty::Number [::isotau::liberty::attribute $header slew_upper_threshold_pct_$edge] "$library slew_upper_threshold_pct_$edge"]
        lappend spans [expr {($high - $low) / 100.0}]
    }
    if {[lindex $spans 0] != [lindex $spans 1]} {
        error "paths: $library rise and fall slew thresholds differ, and the ramps assume one span"
    }
    list $time $capacitance [expr {[lindex $thresholds 0] / 100.0}] [lindex $spans 0]
}

# CLOCK WAVEFORM
# PWL pairs of a clock high from RISE to FALL (seconds within each PERIOD),
# shifted by OFFSET and cut at STOP. Each edge is a straight ramp that
# crosses the threshold (FRACTION of the supply) at its edge time.
proc ::isotau::paths::clock_wave {rise fall period offset stop ramp fraction vdd} {
    if {!($rise >= 0 && $rise < $fall && $fall <= $period)} {
        error "paths: clock waveform {$rise $fall} does not fit one period of $period s"
    }
    set phase [expr {fmod(fmod(-$offset - $rise, $period) + $period, $period)}]
    set level [expr {$phase < $fall - $rise ? 1 : 0}]

    set edges {}
    set first [expr {int(floor(-$offset / $period)) - 1}]
    set last [expr {int(ceil(($stop - $offset) / $period)) + 1}]
    for {set n $first} {$n <= $last} {incr n} {
        foreach {time to} [list [expr {$rise + $n * $period + $offset}] 1 [expr {$fall + $n * $period + $offset}] 0] {
            if {$time <= 0 || $time >= $stop} {
                continue
            }
            lappend edges [list $time $to]
        }
    }
    set values [list 0 [expr {$level * $vdd}]]
    set previous 0
    foreach edge [lsort -real -index 0 $edges] {
        lassign $edge time to
        set lead [expr {$to ? $fraction : 1.0 - $fraction}]
        set start [expr {$time - $lead * $ramp}]
        if {$start <= $previous} {
            error "paths: clock edge at $time s starts before time 0 or before the previous edge ends (ramp $ramp s)"
        }
        if {$to == $level} {
            error "paths: clock edge at $time s does not change the level"
        }
        set previous [expr {$start + $ramp}]
        lappend values $start [expr {$level * $vdd}] $previous [expr {$to * $vdd}]
        set level $to
    }
    return $values
}

# DECK
# The cells of DESIGN, one extracted subcircuit each from NETLISTS (cell to
# file), with the stated slews, wire capacitors and output loads.
proc ::isotau::paths::deck {name design spec corner netlists terms} {
    variable period
    variable slew
    variable wire_load
    variable output_load
    variable clocks
    variable rails
    variable step
    variable reltol
    lassign $terms time capacitance threshold span
    set vdd [dict get $corner vdd]

    # CELLS
    set includes {}
    set instances {}
    set used_rails {}
    dict for {instance entry} [dict get $design instances] {
        set cell [dict get $entry cell]
        if {![dict exists $netlists $cell]} {
            error "paths: $name: no extracted netlist given for cell $cell of $instance"
        }
        set file [file normalize [dict get $netlists $cell]]
        if {![file isfile $file]} {
            error "paths: $name: extracted netlist of $cell not found: $file"
        }
        set include ".include \"$file\""
        if {$include ni $includes} {
            lappend includes $include
        }
        lassign [::isotau::spice::locate $file $cell] - ports
        set pins [dict get $entry pins]
        set nodes {}
        foreach port $ports {
            if {[dict exists $rails $port]} {
                lappend nodes [string tolower $port]
                dict set used_rails $port 1
            } elseif {[dict exists $pins $port]} {
                lappend nodes [string tolower [dict get $pins $port]]
                dict unset pins $port
            } else {
                error "paths: $name: port $port of $cell is not connected on $instance"
            }
        }
        if {[dict size $pins] > 0} {
            error "paths: $name: $cell has no port [join [dict keys $pins] {, }] that $instance connects"
        }
        lappend instances "x[string tolower $instance] [join $nodes { }] $cell"
    }
    set supplies {}
    foreach rail [dict keys $used_rails] {
        set level [expr {[dict get $rails $rail] * $vdd}]
        lappend supplies "vsupply_[string tolower $rail] [string tolower $rail] 0 [::isotau::deck::number $level]"
    }

    # WIRES AND LOADS
    set capacitors {}
    foreach net [dict get $design wires] {
        lappend capacitors "cwire_[string tolower $net] [string tolower $net] 0 [::isotau::deck::number [expr {$wire_load * $capacitance}]]"
    }
    foreach net [dict get $design outputs] {
        lappend capacitors "cload_[string tolower $net] [string tolower $net] 0 [::isotau::deck::number [expr {$output_load * $capacitance}]]"
    }

    # TIMELINE
    # STA time 0 of the initialising cycle falls a quarter period into the
    # run, so that every clock starts from a steady level. The data input
    # crosses a quarter period later and the launching edge one period after
    # the first. The run stops 0.4 period after the launch, before the next
    # edge of any clock.
    set cycle [expr {$period * $time}]
    set ramp [expr {$slew * $time / $span}]
    set offset [expr {$cycle / 4.0}]
    set launch [expr {$offset + $cycle}]
    set window [expr {$launch - $cycle / 4.0}]
    set stop [expr {$launch + 0.4 * $cycle}]
    set data_cross [expr {$offset + $cycle / 4.0}]

    # CLOCKS AND DATA
    set sources {}
    set waves {}
    set clock_lines {}
    set data {}
    foreach input [dict get $design inputs] {
        set source vin_[string tolower $input]
        lappend sources "$source [string tolower $input] 0 pwl(0 0 1 0)"
        if {[dict exists $clocks $input]} {
            lassign [dict get $clocks $input] rise fall
            set wave [clock_wave [expr {$rise * $cycle}] [expr {$fall * $cycle}] $cycle $offset $stop $ramp $threshold $vdd]
            lappend waves [::isotau::deck::vector wave_[string tolower $input] $wave]
            lappend clock_lines "alter @$source\[pwl\] = wave_[string tolower $input]"
        } else {
            lappend data $input
        }
    }
    if {[llength $data] != 1} {
        error "paths: $name has [llength $data] inputs that are not clocks ([join $data {, }]), not one data input"
    }
    set launch_net [pin_net $design [dict get $spec launch]]
    if {![dict exists $clocks $launch_net] || [lindex [dict get $clocks $launch_net] 0] != 0} {
        error "paths: $name launches from [dict get $spec launch] on $launch_net, which is not a clock rising at time 0"
    }
    set vectors [join [list \
        [::isotau::deck::vector olds [list 0 $vdd]] \
        [::isotau::deck::vector news [list $vdd 0]] \
        [::isotau::deck::vector data_start [list [expr {$data_cross - $threshold * $ramp}]]] \
        [::isotau::deck::vector data_ramp [list $ramp]] \
        [::isotau::deck::vector window [list $window]] \
        [::isotau::deck::vector stop [list $stop]] \
        {*}$waves] \n]

    set values [dict create \
        PATH $name \
        CORNER [dict get $corner name] \
        MODELS [::isotau::deck::models $corner] \
        VDD [::isotau::deck::number $vdd] \
        INCLUDES [join $includes \n] \
        SUPPLIES [join $supplies \n] \
        INSTANCES [join $instances \n] \
        CAPACITORS [join $capacitors \n] \
        SOURCES [join $sources \n] \
        RELTOL $reltol \
        VECTORS $vectors \
        CLOCKS [join $clock_lines \n] \
        DATA_SOURCE vin_[string tolower [lindex $data 0]] \
        STEP [::isotau::deck::number $step] \
        LAUNCH [string tolower $launch_net] \
        CAPTURE [string tolower [pin_net $design [dict get $spec capture]]] \
        V_HALF [::isotau::deck::number [expr {$threshold * $vdd}]]]
    ::isotau::deck::fill [::isotau::deck::load path] $values
}

# Runs the deck in FOLDER: {rise SECONDS fall SECONDS} from the launching
# clock edge to the capturing pin.
proc ::isotau::paths::simulate {name design spec corner netlists terms folder} {
    set text [deck $name $design $spec $corner $netlists $terms]
    set results [::isotau::ngspice::run $folder $text -expect {{pass 0} {pass 1}}]
    arrivals $results [dict get $corner vdd] $folder
}

# Arrivals of the RESULT records of one run. The capturing pin must sit at
# its old level when the launching edge comes and end at its new one.
proc ::isotau::paths::arrivals {records vdd where} {
    variable settle_pct
    set margin [expr {$settle_pct / 100.0 * $vdd}]
    set found {}
    foreach record $records {
        set key [dict get $record key]
        if {[lindex $key 0] ne "pass" || [lindex $key 1] ni {0 1}} {
            continue
        }
        set edge [lindex {rise fall} [lindex $key 1]]
        set values [dict get $record values]
        foreach value {arrival before settled} {
            if {![dict exists $values $value] || ![string is double -strict [dict get $values $value]]} {
                error "paths: $where: $edge pass printed no number for $value"
            }
        }
        set old [expr {$edge eq "rise" ? 0.0 : $vdd}]
        set new [expr {$vdd - $old}]
        if {abs([dict get $values before] - $old) > $margin} {
            error "paths: $where: $edge pass: capturing pin is at [dict get $values before] V before the launching edge, not at $old V"
        }
        if {abs([dict get $values settled] - $new) > $margin} {
            error "paths: $where: $edge pass: capturing pin ends at [dict get $values settled] V, not at $new V"
        }
        set arrival [dict get $values arrival]
        if {!($arrival > 0)} {
            error "paths: $where: $edge arrival $arrival s is not positive"
        }
        dict set found $edge $arrival
    }
    foreach edge {rise fall} {
        if {![dict exists $found $edge]} {
            error "paths: $where: no $edge arrival"
        }
    }
    return $found
}

# STA
# Writes the prelude that sets the conditions and sources sta/paths.tcl,
# runs OpenSTA and keeps its log beside the prelude. Returns the log text.
proc ::isotau::paths::sta_run {name design spec library folder} {
    variable root
    variable period
    variable slew
    variable wire_load
    variable output_load
    variable clocks
    set sta [auto_execok sta]
    if {$sta eq ""} {
        error "paths: sta (OpenSTA) is not on PATH"
    }
    set waveforms {}
    dict for {clock fractions} $clocks {
        dict set waveforms $clock [lmap fraction $fractions {expr {$fraction * $period}}]
    }
    set lines [list \
        [list set library [file normalize $library]] \
        [list set netlist [file normalize [dict get $design file]]] \
        [list set top [dict get $design module]] \
        [list set capture [dict get $spec capture]] \
        [list set period $period] \
        [list set clocks $waveforms] \
        [list set slew $slew] \
        [list set wire_load $wire_load] \
        [list set output_load $output_load] \
        [list source [file join $root sta paths.tcl]]]
    file mkdir $folder
    set script [file join $folder $name.tcl]
    set log [file join $folder $name.log]
    set channel [open $script w]
    puts $channel [join $lines \n]
    close $channel

    set status 0
    if {[catch {exec {*}$sta -no_init -no_splash -exit $script >& $log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            error "paths: sta for $name could not run: $message"
        }
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    sta_check $text $status "$name (log $log)"
    return $text
}

# A failed run or any warning stops the path, and the first Error line says why.
proc ::isotau::paths::sta_check {text status where} {
    set errors [regexp -all -inline -line {^Error.*$} $text]
    if {$status != 0 || [llength $errors] > 0} {
        if {[llength $errors] == 0} {
            error "paths: sta for $where ended with status $status"
        }
        set line [regsub {^Error( [0-9]+)?: [^,]*, [0-9]+ } [lindex $errors 0] ""]
        error "paths: sta for $where failed: $line"
    }
    set warnings [regexp -all -inline -line {^Warning.*$} $text]
    if {[llength $warnings] > 0} {
        error "paths: sta for $where warned: [lindex $warnings 0]"
    }
}

# One section of the report: {arrival TIME rows {ROW ...}} in library units,
# each row a dict of cap, slew, delay, time (blank where not shown), edge,
# pin and cell.
proc ::isotau::paths::sta_section {text capture edge} {
    set marker "== arrival $edge $capture"
    set lines [split $text \n]
    set start [lsearch -exact $lines $marker]
    if {$start < 0} {
        error "paths: STA report has no section '$marker'"
    }
    set section {}
    foreach line [lrange $lines $start+1 end] {
        if {[string match "== *" $line]} {
            break
        }
        lappend section $line
    }

    # COLUMNS
    set header [lsearch -regexp $section {^\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*$}]
    if {$header < 0} {
        error "paths: section '$marker' has no Cap Slew Delay Time Description header"
    }
    set header_line [lindex $section $header]
    set columns {}
    set from 0
    foreach name {Cap Slew Delay Time} {
        set to [expr {[string first $name $header_line $from] + [string length $name] - 1}]
        lappend columns [string tolower $name] $from $to
        set from [expr {$to + 1}]
    }

    # ROWS UP TO THE ARRIVAL
    set rows {}
    set arrival ""
    foreach line [lrange $section $header+2 end] {
        if {[regexp {^\s*(\S+)\s+data arrival time\s*$} $line -> value]} {
            if {![string is double -strict $value]} {
                error "paths: section '$marker': data arrival time '$value' is not a number"
            }
            set arrival $value
            break
        }
        set row {}
        foreach {column first last} $columns {
            set field [string trim [string range $line $first $last]]
            if {$field ne "" && ![string is double -strict $field]} {
                error "paths: section '$marker': $column '$field' is not a number in '[string trim $line]'"
            }
            dict set row $column $field
        }
        set description [string trim [string range $line $from end]]
        if {[regexp {^([\^v]) (\S+)(?: \((\S+)\))?$} $description -> mark pin cell]} {
            dict set row edge [expr {$mark eq "^" ? "rise" : "fall"}]
            dict set row pin $pin
            dict set row cell $cell
        } else {
            dict set row description $description
        }
        lappend rows $row
    }
    if {$arrival eq ""} {
        error "paths: section '$marker' has no data arrival time"
    }
    set last {}
    foreach row $rows {
        if {[dict exists $row pin]} {
            set last $row
        }
    }
    if {$last eq "" || [dict get $last pin] ne $capture || [dict get $last edge] ne $edge} {
        error "paths: section '$marker' does not end at a $edge edge on $capture"
    }
    dict create arrival $arrival rows $rows
}

# COMPARISON
proc ::isotau::paths::error_of {sta spice} {
    foreach value [list $sta $spice] {
        if {![string is double -strict $value]} {
            error "paths: arrival '$value' is not a number"
        }
    }
    if {!($spice > 0)} {
        error "paths: ngspice arrival $spice is not positive"
    }
    expr {abs($sta - $spice) / double($spice)}
}

# The row with the largest error, the first of equal ones
proc ::isotau::paths::worst {rows} {
    if {[llength $rows] == 0} {
        error "paths: no timed path was compared"
    }
    set found [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[dict get $row error] > [dict get $found error]} {
            set found $row
        }
    }
    return $found
}

# The worst row, or an error when it exceeds LIMIT percent
proc ::isotau::paths::judge {rows limit} {
    set found [worst $rows]
    if {[dict get $found error] > $limit / 100.0} {
        error [format "paths: worst timed-path error %.3f%% (%s %s) exceeds %s%%" \
            [expr {100.0 * [dict get $found error]}] [dict get $found path] [dict get $found edge] $limit]
    }
    return $found
}

# REPORT
# ROWS hold arrivals in seconds, and STOPPED maps a stopped path to its message.
proc ::isotau::paths::report_text {corner library rows stopped} {
    variable period
    variable slew
    variable wire_load
    variable output_load
    variable limit_pct
    set lines [list "Timed paths at $corner on $library" \
        "period $period ns, input slew $slew ns, wire $wire_load pF on each internal net, output load $output_load pF, limit $limit_pct%" \
        "" \
        [format "%-16s %-5s %10s %13s %10s" path edge "STA (ps)" "ngspice (ps)" "error (%)"]]
    foreach row $rows {
        lappend lines [format "%-16s %-5s %10.1f %13.1f %10.2f" [dict get $row path] [dict get $row edge] \
            [expr {[dict get $row sta] * 1e12}] [expr {[dict get $row spice] * 1e12}] \
            [expr {100.0 * [dict get $row error]}]]
    }
    dict for {name message} $stopped {
        lappend lines "$name stopped: $message"
    }
    lappend lines ""
    if {[dict size $stopped] > 0} {
        lappend lines "worst: not decided, because [join [dict keys $stopped] {, }] stopped"
    } elseif {[llength $rows] == 0} {
        lappend lines "worst: not decided, because no path was timed"
    } else {
        set found [worst $rows]
        set verdict [expr {[dict get $found error] > $limit_pct / 100.0 ? "FAIL" : "pass"}]
        lappend lines [format "worst: %.2f%% (%s %s), limit %s%%, %s" [expr {100.0 * [dict get $found error]}] \
            [dict get $found path] [dict get $found edge] $limit_pct $verdict]
    }
    join $lines \n
}

# FLOW
# Rows of one path: STA first, so that a cell missing from the library stops
# the path before any simulation.
proc ::isotau::paths::time_path {root corner library terms name spec} {
    set design [read_verilog [file join $root sta $name.v]]
    set log [sta_run $name $design $spec $library [file join $root build sta [dict get $corner name]]]
    set netlists {}
    dict for {instance entry} [dict get $design instances] {
        set cell [dict get $entry cell]
        dict set netlists $cell [file join $root build extracted $cell.spice]
    }
    set spice [simulate $name $design $spec $corner $netlists $terms \
        [file join $root build runs [dict get $corner name] paths $name]]
    set rows {}
    foreach edge {rise fall} {
        set sta [expr {[dict get [sta_section $log [dict get $spec capture] $edge] arrival] * [lindex $terms 0]}]
        lappend rows [dict create path $name edge $edge sta $sta spice [dict get $spice $edge] \
            error [error_of $sta [dict get $spice $edge]]]
    }
    return $rows
}

# Times every path on the written library of CORNER, writes
# build/reports/paths.txt and fails when a path stops or the worst error
# exceeds the limit.
proc ::isotau::paths::check {root corner_name} {
    variable paths
    variable limit_pct
    set shown [file join build lib $corner_name isotau_hd_$corner_name.lib]
    set library [file join $root $shown]
    if {![file isfile $library]} {
        error "paths: library $library not found"
    }
    set corner [::isotau::corner::load $corner_name]
    set terms [library_terms $library]

    set rows {}
    set stopped {}
    dict for {name spec} $paths {
        if {[catch {time_path $root $corner $library $terms $name $spec} result]} {
            dict set stopped $name [regsub {^paths: } $result ""]
        } else {
            lappend rows {*}$result
        }
    }

    set text [report_text $corner_name $shown $rows $stopped]
    set report [file join $root build reports paths.txt]
    file mkdir [file dirname $report]
    set channel [open $report w]
    puts $channel $text
    close $channel
    puts $text

    if {[dict size $stopped] > 0} {
        error "paths: [join [dict keys $stopped] {, }] stopped; see $report"
    }
    judge $rows $limit_pct
}
