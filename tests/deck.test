package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require isotau::deck

namespace eval deck_test {
    variable work [file join [temporaryDirectory] deck]
    file delete -force $work
    file mkdir $work

    proc write {path text} {
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }

    # Parses the lines of deck::vector back into numbers.
    proc vector_values {text} {
        set values {}
        foreach line [lrange [split $text \n] 1 end] {
            if {![regexp {^let \w+\[(\d+)\] = (\S+)$} $line -> index value]} {
                error "odd vector line: $line"
            }
            lappend values $value
        }
        return $values
    }
}

# FILL
test deck-1.0 {every placeholder is replaced, repeats included} -body {
    ::isotau::deck::fill "a @X@ b @Y@ c @X@\n" {X 1 Y two}
} -result "a 1 b two c 1\n"

test deck-1.1 {placeholder right after an ngspice @ is found} -body {
    ::isotau::deck::fill {alter @@SOURCE@[pwl] = clock} {SOURCE vclk}
} -result {alter @vclk[pwl] = clock}

test deck-1.2 {ngspice device references stay as they are} -body {
    ::isotau::deck::fill {let i = @m.xdut.m1[id] + @v1[i] * @K@} {K 2}
} -result {let i = @m.xdut.m1[id] + @v1[i] * 2}

test deck-1.3 {a value is not searched for placeholders again} -body {
    ::isotau::deck::fill {x @A@ y} {A @B@}
} -result {x @B@ y}

test deck-1.4 {placeholder without a value fails naming it and its line} -body {
    ::isotau::deck::fill "title\nv1 a 0 @VDD@\nr1 a 0 @LOAD@\n" {VDD 1.8}
} -returnCodes error -result {deck placeholder without a value: @LOAD@ (line 3)}

test deck-1.5 {value for no placeholder fails naming it} -body {
    ::isotau::deck::fill "v1 a 0 @VDD@\n" {VDD 1.8 TEMP 25}
} -returnCodes error -result {value given for no placeholder in the deck: TEMP}

test deck-1.6 {text without placeholders and no values is unchanged} -body {
    ::isotau::deck::fill "* title\n.end\n" {}
} -result "* title\n.end\n"

# LOAD
test deck-2.0 {template is read from templates/ under the root} -setup {
    set saved $::isotau::deck::root
    deck_test::write [file join $deck_test::work templates probe.sp] "* probe @X@\n"
    set ::isotau::deck::root $deck_test::work
} -body {
    ::isotau::deck::load probe
} -cleanup {
    set ::isotau::deck::root $saved
} -result "* probe @X@\n"

test deck-2.1 {missing template fails naming the path} -body {
    ::isotau::deck::load no_such_analysis
} -returnCodes error -match glob -result {deck template no_such_analysis not found: */templates/no_such_analysis.sp}

test deck-2.3 {missing fragment fails naming the path} -body {
    ::isotau::deck::fragment no_such_judgement
} -returnCodes error -match glob -result {deck fragment no_such_judgement not found: */templates/no_such_judgement.inc}

test deck-2.4 {a fragment loses its last newline, so it fills a placeholder line} -body {
    string index [::isotau::deck::fragment constraint_ff] end
} -result s

test deck-2.2 {root is the folder above lib} -body {
    expr {$::isotau::deck::root eq $root}
} -result 1

# NUMBER
test deck-3.0 {17 significant digits} -body {
    ::isotau::deck::number 1e-9
} -result 1.0000000000000001e-09

test deck-3.1 {text reads back as the same double} -body {
    set bad {}
    foreach value [list [expr {1.0 / 3}] [expr {2e-9 + 3e-17}] -0.1 1.8 \
                       6.02214076e23 [expr {-2e-9 - 1e-24}] 5e-324] {
        if {[::isotau::deck::number $value] != $value} {
            lappend bad $value
        }
    }
    set bad
} -result {}

test deck-3.2 {whole numbers stay short} -body {
    list [::isotau::deck::number 25] [::isotau::deck::number -40] [::isotau::deck::number 0]
} -result {25 -40 0}

test deck-3.3 {largest double is accepted} -body {
    ::isotau::deck::number 1.7976931348623157e308
} -result 1.7976931348623157e+308

test deck-3.4 {just past the largest double fails} -body {
    ::isotau::deck::number 1.8e308
} -returnCodes error -result {not a finite number for a deck: '1.8e308'}

test deck-3.5 {text, NaN and empty fail} -body {
    set codes {}
    foreach value {1.2.3 NaN {} 5ns} {
        lappend codes [catch {::isotau::deck::number $value}]
    }
    set codes
} -result {1 1 1 1}

# VECTOR
test deck-4.0 {vector lines} -body {
    ::isotau::deck::vector edges {0 1e-9 2}
} -result "let edges = vector(3)\nlet edges\[0\] = 0\nlet edges\[1\] = 1.0000000000000001e-09\nlet edges\[2\] = 2"

test deck-4.1 {vector holds every value exactly} -body {
    set values [list [expr {2e-9 + 3e-17}] [expr {1.0 / 7}] -3.3e-12]
    set back [deck_test::vector_values [::isotau::deck::vector pd $values]]
    set bad {}
    foreach value $values read $back {
        if {$read != $value} {
            lappend bad $value $read
        }
    }
    set bad
} -result {}

test deck-4.2 {one value is the shortest vector} -body {
    ::isotau::deck::vector one {4}
} -result "let one = vector(1)\nlet one\[0\] = 4"

test deck-4.3 {empty vector fails} -body {
    ::isotau::deck::vector none {}
} -returnCodes error -result {vector none has no values}

test deck-4.4 {garbled element fails naming its index} -body {
    ::isotau::deck::vector edges {0 1e-9 1e-9x}
} -returnCodes error -result {vector edges element 2: not a finite number for a deck: '1e-9x'}

test deck-4.5 {name that ngspice cannot hold fails} -body {
    ::isotau::deck::vector {v(x)} {1}
} -returnCodes error -result {not a vector name: 'v(x)'}

# MODELS
# A small library in the kit's layout stands in for sky130.lib.spice.
namespace eval deck_test {
    variable pdk [file join $work pdk]
    variable combined [file join $pdk sky130A libs.tech combined]
    write [file join $combined sky130.lib.spice] [join {
        "* library"
        ".lib tt"
        ".param MC_MM_SWITCH=0"
        ".param corner_factor=1"
        "* model files"
        ".include continuous/models_fet.spice"
        ".include \"corners/tt dir/nonfet.spice\""
        ".lib \"extra.lib.spice\" rc_typical"
        ".option scale=1"
        "+ gmin=1e-15"
        ".endl tt"
        ""
        ".lib ff"
        ".param corner_factor=2"
        ".include continuous/models_ff.spice"
        ".endl ff"
        ""
    } \n]
    write [file join $combined extra.lib.spice] [join {
        ".lib rc_high"
        ".include rc/high.spice"
        ".endl rc_high"
        ".lib RC_TYPICAL"
        ".param rc_factor=1"
        ".inc rc/typical.spice"
        ".endl RC_TYPICAL"
        ""
    } \n]

    proc models {corner} {
        variable pdk
        set saved $::env(PDK_ROOT)
        set ::env(PDK_ROOT) $pdk
        try {
            ::isotau::deck::models $corner
        } finally {
            set ::env(PDK_ROOT) $saved
        }
    }
}
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) ""
}

test deck-5.0 {section cards with whole paths, nested section written out} -body {
    deck_test::models {name tt_025C_1v80 section tt temp 25}
} -result [join [list \
    ".param MC_MM_SWITCH=0" \
    ".param corner_factor=1" \
    ".include [file join $deck_test::combined continuous models_fet.spice]" \
    ".include \"[file join $deck_test::combined {corners/tt dir/nonfet.spice}]\"" \
    ".param rc_factor=1" \
    ".include [file join $deck_test::combined rc typical.spice]" \
    ".option scale=1" \
    "+ gmin=1e-15" \
    ".temp 25" \
    ".option seed=1"] \n]

test deck-5.1 {other section and a negative temperature} -body {
    deck_test::models {name ff_n40C_1v95 section ff temp -40}
} -result [join [list \
    ".param corner_factor=2" \
    ".include [file join $deck_test::combined continuous models_ff.spice]" \
    ".temp -40" \
    ".option seed=1"] \n]

test deck-5.2 {missing section fails naming the file} -body {
    deck_test::models {name xx section ss temp 25}
} -returnCodes error -result "section ss not found in [file join $deck_test::combined sky130.lib.spice]"

test deck-5.3 {missing model library fails naming it} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $deck_test::work nowhere]
} -body {
    ::isotau::deck::models {name tt section tt temp 25}
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -result "model library not found: [file join $deck_test::work nowhere sky130A libs.tech combined sky130.lib.spice]"

test deck-5.4 {corner without a temperature fails} -body {
    deck_test::models {name tt_025C_1v80 section tt}
} -returnCodes error -result {corner tt_025C_1v80 has no temp}

test deck-5.5 {garbled temperature fails} -body {
    deck_test::models {name tt section tt temp 25C}
} -returnCodes error -result {not a finite number for a deck: '25C'}

test deck-5.6 {unset PDK_ROOT fails} -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    ::isotau::deck::models {name tt section tt temp 25}
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -result {PDK_ROOT is empty or unset; set it to the folder that holds sky130A}

test deck-5.6.1 {empty PDK_ROOT fails naming it} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) ""
} -body {
    ::isotau::deck::models {name tt section tt temp 25}
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -result {PDK_ROOT is empty or unset; set it to the folder that holds sky130A}

test deck-5.7 {kit's tt section: every include is a whole path that exists} -body {
    set lines [split [::isotau::deck::models {name tt_025C_1v80 section tt temp 25}] \n]
    set includes 0
    set bad {}
    foreach line $lines {
        if {[regexp {^\.include (.*)$} $line -> path]} {
            incr includes
            if {[file pathtype $path] ne "absolute" || ![file isfile $path]} {
                lappend bad $path
            }
        }
    }
    list $includes $bad [lindex $lines 0] [lrange $lines end-1 end]
} -result {13 {} {.param MC_MM_SWITCH=0} {{.temp 25} {.option seed=1}}}

file delete -force $deck_test::work
cleanupTests
