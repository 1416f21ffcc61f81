package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require isotau::deck
package require isotau::ngspice

# PROBE DECK
# A 1.8 V ramp of 100 ps into a resistor, sampled half way up. Moving the
# edge by 3e-17 s must lower the sample by 1.8 / 100e-12 * 3e-17 = 5.4e-7 V.
namespace eval dr1 {
    variable start 1e-9
    variable ramp 1e-10
    variable shift 3e-17
    variable high 1.8
    variable stop 2e-9
    variable at [expr {$start + $ramp / 2}]
    variable expected [expr {$high / $ramp * $shift}]
    variable folder [file join $::root build tmp dr1]
    variable cache [file join $::root build tmp dr1-cache]

    proc deck {} {
        variable start
        variable ramp
        variable shift
        variable high
        variable stop
        variable at
        set number ::isotau::deck::number
        set base [list 0 0 $start 0 [expr {$start + $ramp}] $high $stop $high]
        set shifted [list 0 0 [expr {$start + $shift}] 0 \
            [expr {$start + $ramp + $shift}] $high $stop $high]

        # meas keeps 7 significant digits, so the exact sample is interpolated
        # here between the two time points around the sample time.
        set sample [join [list \
            "meas tran vmeas find v(x) at=[$number $at]" \
            "let sample_time = time" \
            "let sample_volts = v(x)" \
            "let index = 1" \
            "while index < length(sample_time)" \
            "  if sample_time\[index\] >= [$number $at]" \
            "    let weight = ([$number $at] - sample_time\[index-1\]) / (sample_time\[index\] - sample_time\[index-1\])" \
            "    let vexact = sample_volts\[index-1\] + weight * (sample_volts\[index\] - sample_volts\[index-1\])" \
            "    break" \
            "  end" \
            "  let index = index + 1" \
            "end"] \n]

        set channel [open [file join $::root tests cases dr1_ramp.sp]]
        set template [read $channel]
        close $channel
        ::isotau::deck::fill $template [dict create \
            START [$number $start] \
            END [$number [expr {$start + $ramp}]] \
            HIGH [$number $high] \
            STOP [$number $stop] \
            STEP [$number 1e-12] \
            BASE [::isotau::deck::vector base $base] \
            SHIFTED [::isotau::deck::vector shifted $shifted] \
            SAMPLE $sample]
    }

    proc value {key name} {
        foreach record $::dr1::records {
            if {[dict get $record key] eq $key} {
                return [dict get $record values $name]
            }
        }
        error "no RESULT $key"
    }

    proc moved {key name} {
        expr {[value {vector base} $name] - [value $key $name]}
    }
}

# RUN
# A fresh cache, so the deck always reaches ngspice. Without ngspice the run
# raises an error and every test below fails.
test dr1-1.0 {probe deck runs in ngspice and prints every RESULT} -setup {
    file delete -force $dr1::folder $dr1::cache
} -body {
    set dr1::records [::isotau::ngspice::run $dr1::folder [dr1::deck] \
        -cache $dr1::cache \
        -expect {{vector base} {vector shifted} {text shifted}}]
    list [llength $dr1::records] [dict get $::isotau::ngspice::last cached]
} -result {3 0}

test dr1-1.1 {sample sits half way up the ramp} -body {
    expr {abs([dr1::value {vector base} vexact] - 0.9) < 1e-9}
} -result 1

# VECTOR PATH
test dr1-2.0 {edge vector moves the meas sample by 5.4e-7 V within 10%} -body {
    set moved [dr1::moved {vector shifted} vmeas]
    expr {abs($moved - $dr1::expected) < 0.1 * $dr1::expected ? "ok" : $moved}
} -result ok

test dr1-2.1 {edge vector moves the exact sample by 5.4e-7 V within 1%} -body {
    set moved [dr1::moved {vector shifted} vexact]
    expr {abs($moved - $dr1::expected) < 0.01 * $dr1::expected ? "ok" : $moved}
} -result ok

# TEXT PATH
test dr1-3.0 {$& text of the same edge loses the shift} -body {
    set moved [dr1::moved {text shifted} vexact]
    expr {abs($moved) < 0.1 * $dr1::expected ? "lost" : $moved}
} -result lost

# CACHE
test dr1-4.0 {same deck again is served from the cache} -body {
    set again [::isotau::ngspice::run $dr1::folder [dr1::deck] -cache $dr1::cache]
    list [expr {$again eq $dr1::records}] [dict get $::isotau::ngspice::last cached]
} -result {1 1}

cleanupTests
