package provide isotau::spice 1.0

namespace eval ::isotau::spice {
    # scale suffixes as powers of ten
    variable scales {t 12 g 9 k 3 m -3 u -6 n -9 p -12 f -15}
    variable model_file ""      ;# model library, empty for the kit's own
    variable model_section tt
    variable card_kinds {nmos n pmos p r r res r c c d d}
    variable libraries {}       ;# loaded model libraries by file and section
    variable kit_index {}       ;# subcircuits of cell files by file
    variable resolved {}        ;# model names by library, section and name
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
    Locate $file [cards $file] $cell
}

proc ::isotau::spice::Locate {file cards cell} {
    set inside ""
    set found ""
    set ports {}
    set body {}
    set header ""
    foreach card $cards {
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

# Every subcircuit of a cell file by lower-case name, as a dict of name,
# file, line, ports and body
proc ::isotau::spice::Index {file cards} {
    set index {}
    set open ""
    foreach card $cards {
        lassign $card number text
        set words [words $text]
        switch -- [string tolower [lindex $words 0]] {
            .subckt {
                if {$open ne ""} {
                    error "$file:$number: .subckt [lindex $words 1] begins inside [dict get $open name], which has no .ends"
                }
                if {[llength $words] < 2} {
                    error "$file:$number: .subckt without a name"
                }
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0 || [string equal -nocase $word params:]} {
                        break
                    }
                    lappend ports [node $word]
                }
                set open [dict create name [lindex $words 1] file $file line $number ports $ports body {}]
            }
            .ends {
                if {$open eq ""} {
                    error "$file:$number: .ends without .subckt"
                }
                dict set index [string tolower [dict get $open name]] $open
                set open ""
            }
            default {
                if {$open ne ""} {
                    dict lappend open body $card
                }
            }
        }
    }
    if {$open ne ""} {
        error "$file:[dict get $open line]: .subckt [dict get $open name] has no .ends"
    }
    return $index
}

# READER
# Each X or M element is typed by the model library's tt section: a
# subcircuit there is a device wrapper, typed by its one primitive element
# (nmos, pmos, resistor, capacitor or diode). A subcircuit of the netlist's
# own file or of the kit's cell file is another cell and is flattened, its
# element and internal node names prefixed with the instance name and a
# slash. An element named by none of them is typed n or p when its model
# name holds nfet or pfet (listed under guessed, which discovery refuses),
# and is otherwise kept in others as kind x.
proc ::isotau::spice::read {file cell} {
    set all [cards $file]
    lassign [Locate $file $all $cell] start ports body
    if {[llength $ports] == 0} {
        error "$file:$start: subcircuit $cell has no ports"
    }
    if {[llength [lsort -unique $ports]] != [llength $ports]} {
        error "$file:$start: subcircuit $cell repeats a port"
    }

    set state [dict create file $file cards $all own "" devices {} caps {} others {} \
        names {} lines {} guessed {}]
    Elements state $file $body "" {} {} [list [string tolower $cell]]
    if {[llength [dict get $state devices]] == 0} {
        foreach other [dict get $state others] {
            if {[dict get $other kind] eq "x"} {
                set name [dict get $other name]
                error "$file:[dict get $state lines $name]: [unresolved $name [dict get $other model]]"
            }
        }
        error "$file:$start: subcircuit $cell has no transistors"
    }
    dict create cell $cell file $file line $start ports $ports \
        devices [dict get $state devices] caps [dict get $state caps] others [dict get $state others] \
        lines [dict get $state lines] guessed [dict get $state guessed]
}

proc ::isotau::spice::unresolved {name model} {
    return "$name: model $model resolves to no primitive (no subcircuit or model card of that name in the tt section, the netlist or the kit's cells)"
}

# Elements of one subcircuit BODY from FILE into the reader's state. A
# flattened cell gives PREFIX to its names and maps its ports by NODES; LINE
# is then the instance's line in the read file.
proc ::isotau::spice::Elements {state_name file body prefix nodes line trail} {
    upvar 1 $state_name state
    foreach card $body {
        lassign $card number text
        set at [expr {$line eq "" ? $number : $line}]
        set words [words $text]
        set own_name [lindex $words 0]
        set name $prefix$own_name
        if {[string index $own_name 0] eq "."} {
            error "$file:$number: card $own_name inside [lindex $trail end] is not supported"
        }
        if {[dict exists $state names [string tolower $name]]} {
            error "$file:$number: device $name appears twice"
        }
        dict set state names [string tolower $name] $number
        dict set state lines $name $at

        # positional words, then key=value parameters
        set positional {}
        set params {}
        foreach word [lrange $words 1 end] {
            set equal [string first = $word]
            if {$equal < 0} {
                if {[dict size $params] > 0} {
                    error "$file:$number: word '$word' after the parameters of $own_name"
                }
                lappend positional $word
                continue
            }
            set key [string tolower [string range $word 0 $equal-1]]
            set value [string range $word $equal+1 end]
            if {$key eq ""} {
                error "$file:$number: parameter without a name in $own_name"
            }
            if {[catch {number $value} parsed]} {
                error "$file:$number: $own_name parameter $key: $parsed"
            }
            dict set params $key $parsed
        }

        set letter [string tolower [string index $own_name 0]]
        switch -- $letter {
            x - m {
                if {[llength $positional] < 2} {
                    error "$file:$number: $own_name has too few nodes"
                }
                set model [lindex $positional end]
                set terminals [lmap word [lrange $positional 0 end-1] {Node $word $prefix $nodes}]
                library
                if {[catch {Device $model} device]} {
                    error "$file:$number: $own_name: model $model resolves to no primitive ($device)"
                }
                if {$device ne "" && [dict get $device from] eq "card"} {
                    if {$letter eq "x"} {
                        error "$file:$number: $own_name: model $model resolves to no primitive (it is a model card, and an X element calls a subcircuit)"
                    }
                    if {[dict get $device kind] ni {n p}} {
                        error "$file:$number: $own_name: model $model resolves to no primitive (its card is no nmos or pmos card)"
                    }
                }
                if {$device eq "" && $letter eq "x"} {
                    set called [Cell state $model]
                    if {$called ne ""} {
                        Flatten state $called $name $terminals $file $number $at $trail
                        continue
                    }
                }
                if {$device eq ""} {
                    set type [fet_type $model]
                    if {$type eq ""} {
                        if {$letter eq "m"} {
                            error "$file:$number: model $model of $own_name is neither nfet nor pfet"
                        }
                        dict lappend state others [dict create name $name kind x nodes $terminals model $model params $params]
                        continue
                    }
                    dict lappend state guessed $name
                    set device [dict create kind $type order {0 1 2 3} ports 4]
                }
                set kind [dict get $device kind]
                if {$kind in {n p}} {
                    if {[llength $terminals] != 4} {
                        error "$file:$number: $own_name has [llength $terminals] nodes, a fet needs 4 (d g s b)"
                    }
                    lassign [lmap index [dict get $device order] {lindex $terminals $index}] d g s b
                    dict lappend state devices [dict create name $name model $model type $kind \
                        d $d g $g s $s b $b params $params]
                    continue
                }
                if {[llength $terminals] != [dict get $device ports]} {
                    error "$file:$number: $own_name has [llength $terminals] nodes, its model $model has [dict get $device ports]"
                }
                lassign [lmap index [dict get $device order] {lindex $terminals $index}] a b
                if {$kind eq "d"} {
                    dict lappend state others [dict create name $name kind d nodes [list $a $b] \
                        model $model params $params]
                } else {
                    dict lappend state others [dict create kind $kind name $name a $a b $b \
                        model $model params $params]
                }
            }
            c - r {
                if {[llength $positional] != 3} {
                    error "$file:$number: $own_name needs two nodes and a value"
                }
                lassign $positional a b value
                if {[catch {number $value} parsed]} {
                    error "$file:$number: value of $own_name: $parsed"
                }
                set entry [dict create name $name a [Node $a $prefix $nodes] b [Node $b $prefix $nodes] value $parsed]
                if {[dict size $params] > 0} {
                    dict set entry params $params
                }
                if {$letter eq "c"} {
                    dict lappend state caps $entry
                } else {
                    dict lappend state others [dict merge [dict create kind r] $entry]
                }
            }
            d {
                if {[llength $positional] != 3} {
                    error "$file:$number: $own_name needs two nodes and a model"
                }
                lassign $positional a b model
                dict lappend state others [dict create name $name kind d \
                    nodes [list [Node $a $prefix $nodes] [Node $b $prefix $nodes]] model $model params $params]
            }
            default {
                error "$file:$number: element $own_name is not supported in a cell"
            }
        }
    }
}

# A node of a flattened cell: its port's node outside, or its own name
# under the instance's prefix
proc ::isotau::spice::Node {word prefix nodes} {
    set name [node $word]
    if {$prefix eq ""} {
        return $name
    }
    if {[dict exists $nodes $name]} {
        return [dict get $nodes $name]
    }
    return $prefix$name
}

# A cell of the netlist's own file or of the kit's cell file, or ""
proc ::isotau::spice::Cell {state_name model} {
    upvar 1 $state_name state
    set key [string tolower $model]
    if {[dict get $state own] eq ""} {
        dict set state own [Index [dict get $state file] [dict get $state cards]]
    }
    if {[dict exists $state own $key]} {
        return [dict get $state own $key]
    }
    set kit [kit_cells]
    if {[dict exists $kit $key]} {
        return [dict get $kit $key]
    }
    return ""
}

proc ::isotau::spice::Flatten {state_name called name terminals file number at trail} {
    upvar 1 $state_name state
    set key [string tolower [dict get $called name]]
    if {$key in $trail} {
        error "$file:$number: $name calls [dict get $called name] inside itself"
    }
    set ports [dict get $called ports]
    if {[llength $terminals] != [llength $ports]} {
        error "$file:$number: $name has [llength $terminals] nodes, cell [dict get $called name] has [llength $ports] ports"
    }
    set nodes {}
    foreach port $ports terminal $terminals {
        dict set nodes $port $terminal
    }
    Elements state [dict get $called file] [dict get $called body] $name/ $nodes $at [concat $trail [list $key]]
}

# Subcircuits of the kit's cell file, read once a process
proc ::isotau::spice::kit_cells {} {
    variable kit_index
    package require isotau::deck
    set file [file normalize [::isotau::deck::kit libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]
    if {![dict exists $kit_index $file]} {
        dict set kit_index $file [Index $file [cards $file]]
    }
    dict get $kit_index $file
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

# MODEL LIBRARY
proc ::isotau::spice::model_library {} {
    variable model_file
    if {$model_file ne ""} {
        return [file normalize $model_file]
    }
    package require isotau::deck
    file normalize [::isotau::deck::kit {*}$::isotau::deck::model_library]
}

# Subcircuits and model cards of the tt section and every file it includes,
# read once a process. Bins are indexed under their base name (nshort_model
# for nshort_model.12).
proc ::isotau::spice::library {} {
    variable model_section
    variable libraries
    set key [list [model_library] $model_section]
    if {![dict exists $libraries $key]} {
        package require isotau::deck
        set library [dict create files {} subckts {} bins {} seen {} open {}]
        Walk [lindex $key 0] $model_section library ""
        dict unset library seen
        dict unset library open
        dict set libraries $key $library
    }
    dict get $libraries $key
}

# Files read for the tt section, the library first
proc ::isotau::spice::model_files {} {
    dict get [library] files
}

# One file, or one .lib section of it, with its includes taken relative to
# the file that names them. Only the cards that open or close a block, name
# a file, subcircuit or model, or place an element inside a subcircuit are
# looked at, because the model files run to megabytes.
proc ::isotau::spice::Walk {file section library_name from} {
    upvar 1 $library_name library
    set file [file normalize $file]
    set section [string tolower $section]
    if {[dict exists $library seen [list $file $section]]} {
        return
    }
    dict set library seen [list $file $section] 1
    if {![file isfile $file]} {
        error "model library file not found: $file$from"
    }
    set channel [open $file r]
    fconfigure $channel -encoding iso8859-1
    set text [::read $channel]
    close $channel
    if {$file ni [dict get $library files]} {
        dict lappend library files $file
    }

    set folder [file dirname $file]
    set block ""
    set present 0
    set control 0
    set number 1
    set counted 0
    foreach match [regexp -all -inline -indices -line {^[ \t]*[^ \t\r*+].*$} $text] {
        lassign $match start end
        incr number [regexp -all \n [string range $text $counted $start-1]]
        set counted $start
        set line [string trim [strip_comment [string range $text $start $end]]]
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$control} {
            if {$first eq ".endc"} {
                set control 0
            }
            continue
        }
        switch -- $first {
            .control {
                set control 1
                continue
            }
            .endl {
                set block ""
                continue
            }
            .lib {
                if {[llength $words] == 2 && ![regexp {^["']} [lindex $words 1]]} {
                    set block [string tolower [lindex $words 1]]
                    if {$block eq $section} {
                        set present 1
                    }
                    continue
                }
            }
        }
        if {$block ne $section} {
            continue
        }
        switch -- $first {
            .include - .inc {
                set path [::isotau::deck::card_path $line $file $number]
                Walk [file join $folder $path] "" library " (included from $file line $number)"
            }
            .lib {
                lassign [::isotau::deck::card_path $line $file $number 1] path called
                Walk [file join $folder $path] $called library " (called from $file line $number)"
            }
            .subckt {
                set words [words [Continued $text $end $line]]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0 || [string equal -nocase $word params:]} {
                        break
                    }
                    lappend ports [string tolower $word]
                }
                dict lappend library open [dict create name [lindex $words 1] file $file line $number \
                    ports $ports elements {} bins {}]
            }
            .ends {
                set open [dict get $library open]
                if {[llength $open] == 0} {
                    error "$file:$number: .ends without .subckt"
                }
                set subckt [lindex $open end]
                dict set library open [lrange $open 0 end-1]
                dict set library subckts [string tolower [dict get $subckt name]] $subckt
            }
            .model {
                set name [lindex $words 1]
                set type [lindex $words 2]
                if {$type eq ""} {
                    set type [lindex [regexp -all -inline {\S+} [Continued $text $end ""]] 0]
                }
                if {$name eq "" || $type eq ""} {
                    error "$file:$number: .model card without a name and type"
                }
                regexp {^[A-Za-z]+} $type type
                set lower [string tolower $name]
                regexp {^(.*)\.[0-9]+$} $lower -> lower
                set card [list $name [string tolower $type] $file $number]
                set open [dict get $library open]
                if {[llength $open] > 0} {
                    set subckt [lindex $open end]
                    dict update subckt bins bins {
                        dict lappend bins $lower $card
                    }
                    lset open end $subckt
                    dict set library open $open
                } else {
                    dict update library bins bins {
                        dict lappend bins $lower $card
                    }
                }
            }
            default {
                set open [dict get $library open]
                if {[llength $open] > 0 && [string is alpha [string index $first 0]]} {
                    set subckt [lindex $open end]
                    dict lappend subckt elements [list $number [Continued $text $end $line]]
                    lset open end $subckt
                    dict set library open $open
                }
            }
        }
    }
    if {[llength [dict get $library open]] > 0 && $section eq ""} {
        set subckt [lindex [dict get $library open] end]
        error "[dict get $subckt file]:[dict get $subckt line]: .subckt [dict get $subckt name] has no .ends"
    }
    if {$section ne "" && !$present} {
        error "section $section not found in $file$from"
    }
}

# LINE with the continuation lines that follow offset END of TEXT
proc ::isotau::spice::Continued {text end line} {
    set position [expr {$end + 1}]
    while {[string index $text $position] eq "\n"} {
        set next [string first \n $text [expr {$position + 1}]]
        if {$next < 0} {
            set next [string length $text]
        }
        set following [string trim [string range $text [expr {$position + 1}] [expr {$next - 1}]]]
        set position $next
        switch -- [string index $following 0] {
            + {
                append line " " [string trim [strip_comment [string range $following 1 end]]]
            }
            * - "" {}
            default {
                break
            }
        }
    }
    return $line
}

# DEVICE TYPES
# What a model name reaches in the library: "" for a name that is no
# subcircuit or model card there, or a dict of kind (n, p, r, c or d), ports,
# order (the port of the wrapper on each terminal of its primitive) and from
# (subcircuit or card). Every failure is an error that names the cause.
proc ::isotau::spice::Device {model} {
    variable resolved
    variable model_section
    set library [library]
    set key [list [model_library] $model_section [string tolower $model]]
    if {![dict exists $resolved $key]} {
        if {[catch {Reach $library [string tolower $model]} found]} {
            dict set resolved $key [list error $found]
        } else {
            dict set resolved $key [list ok $found]
        }
    }
    lassign [dict get $resolved $key] status found
    if {$status eq "error"} {
        error $found
    }
    return $found
}

proc ::isotau::spice::Reach {library name} {
    if {[dict exists $library subckts $name]} {
        set subckt [dict get $library subckts $name]
        set where "[dict get $subckt file]:[dict get $subckt line]"
        set found [Primitives $library $subckt [list $name]]
        if {[llength $found] != 1} {
            error "subcircuit [dict get $subckt name] at $where holds [llength $found] primitive elements, not one"
        }
        lassign [lindex $found 0] kind nodes
        set ports [dict get $subckt ports]
        set order {}
        foreach node $nodes {
            set index [lsearch -exact $ports $node]
            if {$index < 0} {
                error "node $node of the primitive in [dict get $subckt name] at $where is not one of its ports"
            }
            lappend order $index
        }
        return [dict create kind $kind ports [llength $ports] order $order from subcircuit]
    }
    set kind [Bins $library "" $name]
    if {$kind eq ""} {
        return ""
    }
    if {$kind in {n p}} {
        return [dict create kind $kind ports 4 order {0 1 2 3} from card]
    }
    dict create kind $kind ports 2 order {0 1} from card
}

# Primitive elements of SUBCKT as {kind nodes}, nested subcircuits expanded,
# nodes in SUBCKT's own lower-case names
proc ::isotau::spice::Primitives {library subckt trail} {
    set found {}
    foreach element [dict get $subckt elements] {
        lassign $element number text
        set where "[dict get $subckt file]:$number"
        set words [words $text]
        set name [lindex $words 0]
        set positional {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend positional [string tolower $word]
        }
        switch -- [string tolower [string index $name 0]] {
            m {
                if {[llength $positional] != 5} {
                    error "$name at $where has [expr {[llength $positional] - 1}] nodes, a fet needs 4"
                }
                set model [lindex $positional end]
                set kind [Bins $library $subckt $model]
                if {$kind eq ""} {
                    error "$name at $where names model $model, which has no card"
                }
                if {$kind ni {n p}} {
                    error "$name at $where names model $model, which is no nmos or pmos card"
                }
                lappend found [list $kind [lrange $positional 0 3]]
            }
            r - c - d {
                if {[llength $positional] < 2} {
                    error "$name at $where has fewer than two nodes"
                }
                lappend found [list [string tolower [string index $name 0]] [lrange $positional 0 1]]
            }
            x {
                set called [lindex $positional end]
                if {$called in $trail} {
                    error "$name at $where calls $called inside itself"
                }
                if {![dict exists $library subckts $called]} {
                    error "$name at $where calls $called, which is no subcircuit of the tt section"
                }
                set inner [dict get $library subckts $called]
                set map {}
                foreach port [dict get $inner ports] node [lrange $positional 0 end-1] {
                    dict set map $port $node
                }
                foreach primitive [Primitives $library $inner [concat $trail [list $called]]] {
                    lassign $primitive kind nodes
                    lappend found [list $kind [lmap node $nodes {
                        if {[dict exists $map $node]} {
                            dict get $map $node
                        } else {
                            string cat $name/ $node
                        }
                    }]]
                }
            }
            default {
                error "$name at $where is no fet, resistor, capacitor, diode or subcircuit"
            }
        }
    }
    return $found
}

# Kind of the model cards named BASE or BASE.N, those of SUBCKT first; ""
# when there is none. Every bin must agree.
proc ::isotau::spice::Bins {library subckt base} {
    variable card_kinds
    if {$subckt ne "" && [dict exists $subckt bins $base]} {
        set cards [dict get $subckt bins $base]
    } elseif {[dict exists $library bins $base]} {
        set cards [dict get $library bins $base]
    } else {
        return ""
    }
    set kinds {}
    foreach card $cards {
        lassign $card name type file number
        if {![dict exists $card_kinds $type]} {
            error "model card $name at $file:$number has type $type, which is no nmos, pmos, r, c or d"
        }
        set kind [dict get $card_kinds $type]
        if {![dict exists $kinds $kind]} {
            dict set kinds $kind $card
        }
    }
    if {[dict size $kinds] > 1} {
        set texts [lmap {kind card} $kinds {
            lassign $card name type file number
            string cat "$name at $file:$number is $type"
        }]
        error "the bins of $base disagree: [join $texts {, }]"
    }
    lindex [dict keys $kinds] 0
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
            r - c {
                set words [list [dict get $other name] [dict get $other a] [dict get $other b]]
                if {[dict exists $other model]} {
                    lappend words [dict get $other model]
                    dict for {key value} [dict get $other params] {
                        lappend words $key=$value
                    }
                } else {
                    lappend words [dict get $other value]
                }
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
