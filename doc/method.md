# Measurement method

These notes give what the decks do, for dfxtp_1 at tt_025C_1v80 and any flip-flop that discovery describes. Figures quoted here come from the CI run of commit 7e71b67 on 8 cores (reports/signoff_hd.md).

## Decks

Every deck is filled from a template in templates/ and run once by `ngspice::run` in its own folder under build/runs/CORNER/CELL/. The stored state is always written by a clock edge in the same transient, never by `.ic`, and every input edge is a straight ramp of slew / 0.6 (20% to 80% thresholds, derate 1.0). Edge times reach the sources as control vectors, so no time passes through six-digit text.

| analysis | deck | points | judged by |
|---|---|---|---|
| sensitise | sensitise.sp | every delay, clear and preset arc, each side state, each output edge | output starts within 10% of the supply of its old rail and ends within 10% of the new one |
| delay and transition | delay.sp | shipped grid with every interval's arithmetic midpoint (13 x 13 at tt), one deck an output edge | trig/targ at the library's thresholds; the output must settle within 5% of its rail |
| setup, hold | constraint.sp | 3 x 3 shipped grid, one deck a data direction | bisection to 1 ps on the offset; a trial passes when Q ends right and clock to Q is within 110% of the reference |
| min_pulse_width | pulse.sp | 3 shipped slews, high and low | the same criterion, both stored values, the wider width written |
| capacitance | capacitance.sp | each input, every state of the other inputs and the stored bit, rising and falling, at the middle slew | charge over the swing; the largest of each direction |
| leakage | leakage_state.sp, leakage.sp | each state of the arc file | supply power at an operating point seeded from a transient that wrote the state |

## Time windows

Windows follow the corner's grid. Before the delay table, a probe at the largest shipped slew and the smallest and largest load runs with a window of eight largest slews, and the window of every point is then 1.5 times delay plus three transitions of the probe, interpolated in load. The clock stays active for one window after the writing edge, and idle for one window (at least half the largest ramp) before the measured edge. The constraint bracket is the largest clock ramp plus the largest data ramp on either side of the edge, which gives 14 halvings to 1 ps at tt.

## Grid

The written index is the shipped one unless a midpoint says otherwise. A midpoint whose measured value differs from the bilinear value of its interval by more than half of signoff's arcs bound (2.5% or 1 ps) adds that index value, and a centre that misses adds both. At tt neither dfxtp_1 table needed a point, so the written grid is the shipped 7 x 7.

## Leakage

The operating point is taken at gmin = 1e-15 S. At the default 1e-12 S the current through gmin across every junction is larger than the cell's own leakage: signoff's runs read 53.61 pW at the configured gmin for the state CLK&!D&Q, where the cell leaks 10.13 pW.

## Written constraints

signoff compares setup, hold and pulse width only at one point and roughly, so `make check` runs `isotau check-constraints` on every written setup and hold at the middle of its grid. The written value plus the 1 ps stop width must end in the right state within the 10% push-out, and the value 30% inside must end in the wrong state or push out by more than 10%. The report is build/reports/constraints_CELL.txt.
