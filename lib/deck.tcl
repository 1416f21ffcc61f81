package require Tcl 8.6

namespace eval ::isotau::deck {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable model_library {libs.tech combined sky130.lib.spice}
    namespace export fill load number vector models
}

# PLACEHOLDERS
proc ::isotau::deck::fill {text values} {
    set pattern {@([A-Za-z_][A-Za-z0-9_]*)@}
    set used {}
    set missing {}
    set result ""
    set start 0
    foreach {whole name} [regexp -all -inline -indices $pattern $text] {
        lassign $whole from to
        set key [string range $text {*}$name]
        append result [string range $text $start [expr {$from - 1}]]
        if {[dict exists $values $key]} {
            append result [dict get $values $key]
            dict set used $key 1
        } else {
            set line [expr {[regexp -all \n [string range $text 0 $from]] + 1}]
            lappend missing "@$key@ (line $line)"
        }
        set start [expr {$to + 1}]
    }
    append result [string range $text $start end]

    if {[llength $missing] > 0} {
        error "deck placeholder without a value: [join $missing {, }]"
    }
    set unused {}
    foreach key [dict keys $values] {
        if {![dict exists $used $key]} {
            lappend unused $key
        }
    }
    if {[llength $unused] > 0} {
        error "value given for no placeholder in the deck: [join $unused {, }]"
    }
    return $result
}

proc ::isotau::deck::load {name} {
    Text [file join templates $name.sp] "deck template $name"
}

# A piece of a control block, filled into a deck template before its values
proc ::isotau::deck::fragment {name} {
    string trimright [Text [file join templates $name.inc] "deck fragment $name"] \n
}

proc ::isotau::deck::Text {relative what} {
    variable root
    set path [file join $root $relative]
    if {![file isfile $path]} {
        error "$what not found: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# NUMBERS AND VECTORS
proc ::isotau::deck::number {value} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} number]
        || abs($number) > 1.7976931348623157e308} {
        error "not a finite number for a deck: '$value'"
    }
    format %.17g $number
}

# One element a line, so a long vector never becomes one long control line.
proc ::isotau::deck::vector {name values} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "not a vector name: '$name'"
    }
    if {[llength $values] == 0} {
        error "vector $name has no values"
    }
    set lines [list "let $name = vector([llength $values])"]
    set index 0
    foreach value $values {
        if {[catch {number $value} text]} {
            error "vector $name element $index: $text"
        }
        lappend lines "let $name\[$index\] = $text"
        incr index
    }
    join $lines \n
}

# KIT
proc ::isotau::deck::kit {args} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is empty or unset; set it to the folder that holds sky130A"
    }
    file join $env(PDK_ROOT) sky130A {*}$args
}

# MODEL CARDS
proc ::isotau::deck::models {corner} {
    foreach key {section temp} {
        if {![dict exists $corner $key]} {
            error "corner [expr {[dict exists $corner name] ? [dict get $corner name] : {}}] has no $key"
        }
    }
    variable model_library
    set library [kit {*}$model_library]
    set lines [section_cards $library [dict get $corner section] {}]
    lappend lines ".temp [number [dict get $corner temp]]" ".option seed=1"
    join $lines \n
}

# Cards of one .lib section with include paths made whole and nested section
# calls written out in place.
proc ::isotau::deck::section_cards {file section trail} {
    set file [file normalize $file]
    set here [list $file [string tolower $section]]
    if {$here in $trail} {
        error "section $section of $file calls itself"
    }
    lappend trail $here
    if {![file isfile $file]} {
        error "model library not found: $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel

    set folder [file dirname $file]
    set cards {}
    set inside 0
    set found 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".lib" && [llength $words] == 2
                && [string equal -nocase [lindex $words 1] $section]} {
                set inside 1
                set found 1
            }
            continue
        }
        if {$first eq ".endl"} {
            break
        }
        if {$first eq "" || [string index $first 0] eq "*"} {
            continue
        }
        switch -- $first {
            .include - .inc {
                set path [card_path $line $file $number]
                lappend cards ".include [quote [file normalize [file join $folder $path]]]"
            }
            .lib {
                lassign [card_path $line $file $number 1] path called
                lappend cards {*}[section_cards [file join $folder $path] $called $trail]
            }
            default {
                lappend cards [string trimright $line]
            }
        }
    }
    if {!$found} {
        error "section $section not found in $file"
    }
    return $cards
}

# Path argument of an .include or .lib card, quoted or bare. With a section
# wanted, returns {path section}.
proc ::isotau::deck::card_path {line file number {want_section 0}} {
    set rest [string trim [regsub {^\s*\S+} $line ""]]
    set quote [string index $rest 0]
    if {$quote eq "\"" || $quote eq "'"} {
        set close [string first $quote $rest 1]
        if {$close < 0} {
            error "$file line $number: unclosed quote in '[string trim $line]'"
        }
        set path [string range $rest 1 [expr {$close - 1}]]
        set tail [string trim [string range $rest [expr {$close + 1}] end]]
    } else {
        set path [lindex [regexp -all -inline {\S+} $rest] 0]
        set tail [string trim [string range $rest [string length $path] end]]
    }
    if {$path eq ""} {
        error "$file line $number: no file named in '[string trim $line]'"
    }
    if {!$want_section} {
        return $path
    }
    set section [lindex [regexp -all -inline {\S+} $tail] 0]
    if {$section eq ""} {
        error "$file line $number: no section named in '[string trim $line]'"
    }
    list $path $section
}

proc ::isotau::deck::quote {path} {
    if {[regexp {\s} $path]} {
        return "\"$path\""
    }
    return $path
}

package provide isotau::deck 1.0
