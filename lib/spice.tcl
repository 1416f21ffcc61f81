package provide isotau::spice 1.0

namespace eval ::isotau::spice {
    # scale suffixes as powers of ten
    variable scales {t 12 g 9 k 3 m -3 u -6 n -9 p -12 f -15}
}

# NUMBERS
proc ::isotau::spice::number {text} {
    variable scales
    set pattern {^([+-]?)([0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE]([+-]?[0-9]+))?([a-zA-Z]*)$}
    if {![regexp $pattern $text -> sign mantissa exponent suffix]} {
        error "'$text' is not a SPICE number"
    }
    if {$exponent eq ""} {
        set exponent 0
    } else {
        scan $exponent %d exponent
    }
    set suffix [string tolower $suffix]
    set factor 1.0
    if {[string match meg* $suffix]} {
        incr exponent 6
    } elseif {[string match mil* $suffix]} {
        set factor 25.4e-6
    } elseif {$suffix ne ""} {
        set letter [string index $suffix 0]
        if {[dict exists $scales $letter]} {
            incr exponent [dict get $scales $letter]
        }
    }

    # Scale by the exponent in text, so 650000u reads as exactly 0.65.
    scan "$sign${mantissa}e$exponent" %g value
    expr {$value * $factor}
}

# CARDS
# Cards of FILE with comments removed and continuations joined, each as
# {line text}, where line is the card's first physical line.
proc ::isotau::spice::cards {file} {
    if {![file exists $file]} {
        error "$file: no such file"
    }
    set channel [open $file r]
    set text [::read $channel]
    close $channel

    set cards {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [strip_comment [string trimright $raw "\r"]]
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        if {[string index $trimmed 0] eq "+"} {
            if {[llength $cards] == 0} {
                error "$file:$number: continuation line with nothing to continue"
            }
            lassign [lindex $cards end] first previous
            lset cards end [list $first "$previous [string trim [string range $trimmed 1 end]]"]
            continue
        }
        lappend cards [list $number $trimmed]
    }
    return $cards
}

# Inline comments as ngspice reads them: ';' anywhere, '$' at the start of
# a word.
proc ::isotau::spice::strip_comment {line} {
    set cut [string first ";" $line]
    if {$cut >= 0} {
        set line [string range $line 0 $cut-1]
    }
    if {[regexp -indices {(?:^|[ \t])\$} $line where]} {
        set line [string range $line 0 [lindex $where 0]-1]
    }
    return $line
}

# Words of a card, with 'key = value' closed up to 'key=value'.
proc ::isotau::spice::words {text} {
    regsub -all {\s*=\s*} $text = text
    regexp -all -inline {\S+} $text
}

proc ::isotau::spice::node {name} {
    string trimright $name #
}

# Subcircuit CELL as {line ports cards header}, its cards running up to .ends.
proc ::isotau::spice::locate {file cell} {
    set inside ""
    set found ""
    set ports {}
    set body {}
    set header ""
    foreach card [cards $file] {
        lassign $card number text
        set words [words $text]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$inside ne ""} {
                error "$file:$number: .subckt [lindex $words 1] begins inside [lindex $inside 0], which has no .ends"
            }
            if {[llength $words] < 2} {
                error "$file:$number: .subckt without a name"
            }
            set inside [list [lindex $words 1] $number]
            if {[string equal -nocase [lindex $words 1] $cell]} {
                set found $number
                set header $text
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0 || [string equal -nocase $word params:]} {
                        error "$file:$number: subcircuit parameters of $cell are not supported"
                    }
                    lappend ports [node $word]
                }
                set body {}
            }
            continue
        }
        if {$keyword eq ".ends"} {
            if {$inside eq ""} {
                error "$file:$number: .ends without .subckt"
            }
            set name [lindex $words 1]
            if {$name ne "" && ![string equal -nocase $name [lindex $inside 0]]} {
                error "$file:$number: .ends $name closes [lindex $inside 0]"
            }
            if {$found ne ""} {
                return [list $found $ports $body $header]
            }
            set inside ""
            continue
        }
        if {$found ne ""} {
            lappend body $card
        }
    }
    if {$inside ne ""} {
        lassign $inside name number
        error "$file:$number: .subckt $name has no .ends"
    }
    error "$file: no subcircuit $cell"
}

# READER
proc ::isotau::spice::read {file cell} {
    lassign [locate $file $cell] start ports body
    if {[llength $ports] == 0} {
        error "$file:$start: subcircuit $cell has no ports"
    }
    if {[llength [lsort -unique $ports]] != [llength $ports]} {
        error "$file:$start: subcircuit $cell repeats a port"
    }

    set devices {}
    set caps {}
    set others {}
    set names {}
    foreach card $body {
        lassign $card number text
        set words [words $text]
        set name [lindex $words 0]
        if {[string index $name 0] eq "."} {
            error "$file:$number: card [lindex $words 0] inside $cell is not supported"
        }
        if {[dict exists $names [string tolower $name]]} {
            error "$file:$number: device $name appears twice"
        }
        dict set names [string tolower $name] $number

        # positional words, then key=value parameters
        set positional {}
        set params {}
        foreach word [lrange $words 1 end] {
            set equal [string first = $word]
            if {$equal < 0} {
                if {[dict size $params] > 0} {
                    error "$file:$number: word '$word' after the parameters of $name"
                }
                lappend positional $word
                continue
            }
            set key [string tolower [string range $word 0 $equal-1]]
            set value [string range $word $equal+1 end]
            if {$key eq ""} {
                error "$file:$number: parameter without a name in $name"
            }
            if {[catch {number $value} parsed]} {
                error "$file:$number: $name parameter $key: $parsed"
            }
            dict set params $key $parsed
        }

        switch -- [string tolower [string index $name 0]] {
            x - m {
                set letter [string tolower [string index $name 0]]
                if {[llength $positional] < 2} {
                    error "$file:$number: $name has too few nodes"
                }
                set model [lindex $positional end]
                set nodes [lmap word [lrange $positional 0 end-1] {node $word}]
                set type [fet_type $model]
                if {$type eq ""} {
                    if {$letter eq "m"} {
                        error "$file:$number: model $model of $name is neither nfet nor pfet"
                    }
                    lappend others [dict create name $name kind x nodes $nodes model $model params $params]
                    continue
                }
                if {[llength $nodes] != 4} {
                    error "$file:$number: $name has [llength $nodes] nodes, a fet needs 4 (d g s b)"
                }
                lassign $nodes d g s b
                lappend devices [dict create name $name model $model type $type \
                    d $d g $g s $s b $b params $params]
            }
            c - r {
                set letter [string tolower [string index $name 0]]
                if {[llength $positional] != 3} {
                    error "$file:$number: $name needs two nodes and a value"
                }
                lassign $positional a b value
                if {[catch {number $value} parsed]} {
                    error "$file:$number: value of $name: $parsed"
                }
                set entry [dict create name $name a [node $a] b [node $b] value $parsed]
                if {[dict size $params] > 0} {
                    dict set entry params $params
                }
                if {$letter eq "c"} {
                    lappend caps $entry
                } else {
                    lappend others [dict merge [dict create kind r] $entry]
                }
            }
            d {
                if {[llength $positional] != 3} {
                    error "$file:$number: $name needs two nodes and a model"
                }
                lassign $positional a b model
                lappend others [dict create name $name kind d nodes [list [node $a] [node $b]] \
                    model $model params $params]
            }
            default {
                error "$file:$number: element $name is not supported in a cell"
            }
        }
    }
    if {[llength $devices] == 0} {
        error "$file:$start: subcircuit $cell has no transistors"
    }
    dict create cell $cell file $file line $start ports $ports \
        devices $devices caps $caps others $others
}

proc ::isotau::spice::fet_type {model} {
    set lower [string tolower $model]
    set n [string match *nfet* $lower]
    set p [string match *pfet* $lower]
    if {$n && !$p} {
        return n
    }
    if {$p && !$n} {
        return p
    }
    return ""
}

# WRITERS
# The subcircuit's own cards, comments dropped and continuations joined.
proc ::isotau::spice::text {file cell} {
    lassign [locate $file $cell] start ports body header
    set lines [list $header]
    foreach card $body {
        lappend lines [lindex $card 1]
    }
    lappend lines .ends
    return "[join $lines \n]\n"
}

proc ::isotau::spice::write {netlist file} {
    set lines [list ".subckt [dict get $netlist cell] [join [dict get $netlist ports]]"]
    foreach device [dict get $netlist devices] {
        set words [list [dict get $device name]]
        foreach terminal {d g s b} {
            lappend words [dict get $device $terminal]
        }
        lappend words [dict get $device model]
        dict for {key value} [dict get $device params] {
            lappend words $key=$value
        }
        lappend lines [join $words]
    }
    foreach cap [dict get $netlist caps] {
        lappend lines "[dict get $cap name] [dict get $cap a] [dict get $cap b] [dict get $cap value]"
    }
    foreach other [dict get $netlist others] {
        switch -- [dict get $other kind] {
            r {
                set words [list [dict get $other name] [dict get $other a] [dict get $other b] [dict get $other value]]
            }
            default {
                set words [concat [list [dict get $other name]] [dict get $other nodes] [list [dict get $other model]]]
                dict for {key value} [dict get $other params] {
                    lappend words $key=$value
                }
            }
        }
        lappend lines [join $words]
    }
    lappend lines .ends
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
}
