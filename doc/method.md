# Measurement method

These notes give what the decks do, for dfxtp_1 at tt_025C_1v80 and any flip-flop that discovery describes. Figures quoted here come from the CI run of commit 7e71b67 on 8 cores (reports/signoff_hd.md), and those of the Metastability section from the `make check` run of commit 25aa45a on 8 cores (reports/mtbf_sky130_fd_sc_hd__dfxtp_1_tt_025C_1v80.md).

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

## Metastability

The setup arc of the data pin carries tau and Tw for each data direction, written as the define()'d attributes metastability_tau_rise, _fall and metastability_window_rise, _fall in the library's time unit. rise and fall name the data edge. Every run drives the clock and the data pin with 30 ps slews (a 50 ps ramp) and loads Q with the data pin's capacitance from our own capacitance result (1.828 fF for dfxtp_1 at tt), which is the load of a flop driving a flop. The old state is written by a clock edge in the same transient, and the measured clock edge stays high to the end of the run unless the run is of the back-edge kind.

### One process a sweep

templates/meta.sp runs, in one ngspice process:

| step | runs | what it gives |
|---|---|---|
| bracket ends | 2 | data far before the edge must capture (its clock to Q is the nominal), data far after must keep |
| balance point | up to 60 | bisection on the data to clock offset until the bracket is under 1e-22 s; the decision is Q's side of the supply midpoint at the end of the run |
| sweep | 13 | offsets balance + 10^-k s, k = 10.0 to 16.0 in steps of 0.5, on the early side, where Q switches; t_cq from clock 50% to Q 50%, which meas gives to about 1 fs |
| unseen points | 12 | k + 0.25 between the swept points, never fitted |

The bracket is both ramps plus the nominal clock to Q on either side of the edge, padded by the odd factor that keeps edges off round times. The nominal clock to Q is the larger of cell_rise and cell_fall of our delay tables at the run's slew and load, so the bracket and the decision time follow the corner. Each run ends ten nominal clocks to Q after the edge (3.02 ns at tt), and the replay refuses a sweep whose slowest point resolves past half of that. At tt the bisection stops after 43 halvings. Offsets enter the deck as a vector of 10^-k written with 17 digits and are added to the balance point inside the process, so no offset passes through text. A swept point whose output never makes its edge refuses the sweep, naming the side.

Four sweeps run for each data direction:

| kind | maximum step | reltol | clock | k | unseen |
|---|---|---|---|---|---|
| base | 2 ps | 1e-4 | held high | 10.0 to 16.0 by 0.5 | 10.25 to 15.75 |
| step | 1 ps | 1e-4 | held high | 10.0 to 16.0 by 0.5 | none |
| reltol | 2 ps | 1e-5 | held high | 10.0 to 16.0 by 0.5 | none |
| high | 2 ps | 1e-4 | falls 0.5 ns after the edge | 10.0 to 16.0 by 0.25 | none |

The base settings are those of the tables.

### Fit

lib/fit.tcl chooses the fit range first: the tail of swept points whose clock to Q is at least the nominal plus 2 tau, starting from the slope of the last two points and refitted until the range stops changing. Fewer than 4 points refuse the fit. Least squares of t_cq against ln(delta t) gives tau as the negative slope and Tw = exp(intercept / tau). A fit whose range leaves fewer than 5 unseen points strictly inside it is refused as well, because the unseen-point check could not run. The step and reltol sweeps are fitted the same way, and tau must move under 1% in both, or the fit is refused and the attributes are left out. A refused fit passes `make check-meta` only where signoff/pending lists the cell and corner as `isotau:metastability:CELL/CORNER`.

Where the curve still bends at the start of the range, the fit takes the bend in. D fall of dfxtp_1 at tt is fitted over k 12.0 to 16.0, where the local tau between neighbouring points climbs from 55.3 ps to 64.9 ps; the written tau is 62.8 ps and Tw 1.33 ns, while a fit from k 14.0 alone gives 64.6 ps and 0.89 ns. The unseen points stay within 0.8%, so the gate does not see it, and the report prints the local spread beside each fit.

`make check-meta` reads tau and Tw back from the merged library, converts them with its time unit, and predicts every unseen point strictly inside the fit range. Each must agree with its direct run to 5% or 2 ps, whichever is larger. A miss exits non-zero with the point and its error. Unseen points outside the range are reported as the range of validity and are not judged.

### Back edge

With the clock falling 0.5 ns after the capturing edge, an offset that the master has not resolved by then passes to the slave, which resolves it on its own. The high sweep is fitted in two pieces, both counted from the clock edge. Up to the knee at the high time the master's line holds. Past it, over the points at least 2 tau past the knee, t_cq = c + tau_slave ln(Tw / delta t), and the stall is the offset between the two lines at the knee. The exponent at a resolution time S is S / tau before the knee and t_knee / tau + (S - t_knee - stall) / tau_slave after it.

At dfxtp_1 the two lines give a negative stall, so the slave resolves slightly faster than the master's line would. This offset is measured on Q. The probe of the second plan review saw a stall of about 125 ps on the latch nodes with the clock high for 1 ns, which is a different measure.

### Window count

templates/window.sp counts the window by direct simulation. Around the balance point of a sweep (passed with 17 digits, the run settings being the same), a grid of 80 offsets a twentieth of the predicted window apart, 60 on the early side and 20 on the late side, is run, and Q is read at the clock edge plus S and at the end of the run. An offset is unresolved when Q at S stands on the other side of the supply midpoint from where it settles. The midpoint is the threshold at which the fit measures t_cq, so the count tests the fitted map from offset to t_cq on a fine grid around the balance point, late side included; it does not show that Q has reached a valid level by S. S is chosen where the model predicts a window of 1e-14 s with the clock held high and 1e-15 s with the 0.5 ns high time. The counted window must lie within a factor of 1.5 of Tw e^-E(S). An unresolved point at either end of the grid is an error, because the count would be short.

On the late side Q may rise part way and fall back. With the clock held high it stays within 4 mV of its rail, and with the 0.5 ns high time it stood 0.59 V (D rise) and 0.18 V (D fall) from its final level at S. After the back edge Q also moves slowly, so that with the 0.5 ns high time 55 of the 80 D-rise offsets leave Q more than 30% of the supply from its final level at S, against 22 past the midpoint. The report prints that stricter count beside the midpoint count; only the midpoint count is judged.

### MTBF

MTBF = e^E / (Tw fc fd), with fd = fc / 10, Tw the sum of the rise and fall windows and E the smaller of the two directions' exponents at S. S is 1/fc minus the second flop's setup, counted from the clock edge; the setup is the larger of rise_constraint and fall_constraint of the written library at the run's clock slew and Q's transition into the data pin. At 50% duty the knee is at 1/(2 fc), so every reported frequency uses the two-piece model measured at the 0.5 ns high time. A third flop adds the exponent its own curve gains between the nominal clock to Q and S, 2 E(S) - t_cq / tau in all. The report is build/reports/mtbf_CELL_CORNER.md with the picture meta_CELL_CORNER.png beside it; `make mtbf-report` copies both into reports/.
