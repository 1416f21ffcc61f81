# Measurement method

These notes give what the decks do, for dfxtp_1 and dlxtn_1 at tt_025C_1v80 and any flip-flop or plain latch that discovery describes. Figures quoted here come from the CI run of commit 7e71b67 on 8 cores (reports/signoff_hd.md), those of the Metastability section from the `make check` run of commit 25aa45a on 8 cores (reports/mtbf_sky130_fd_sc_hd__dfxtp_1_tt_025C_1v80.md), those of the Latches, Arc sets, Mapping and Timed paths sections from the `make -j8 lib` and `make check` runs of the tree of commit 00750d0 on 8 cores, and those of the Time windows, Seeded search and Grid sections from the `make -j8 lib` runs of the trees of commits 7ef513e and e303a17.

## Decks

Every deck is filled from a template in templates/ and run once by `ngspice::run` in its own folder under build/runs/CORNER/CELL/. It includes the model files of the corner's section of sky130A/libs.tech/combined/sky130.lib.spice (section tt at tt_025C_1v80), written out one file at a time, and the cell's C-extracted view from `signoff extract`. The models under sky130A/libs.tech/ngspice are not used. The header comment of each written library names the model library and its section beside the netlist view, the commit and the ngspice version. The stored state is written by a clock edge in the same transient. The one exception is the DC start of a constraint trial, where `.ic` holds a flip-flop's slave at the old state while the operating point is solved (Stimulus histories). Every input edge is a straight ramp of slew / 0.6 (20% to 80% thresholds, derate 1.0). Edge times reach the sources as control vectors, so no time passes through six-digit text.

| analysis | deck | points | judged by |
|---|---|---|---|
| sensitise | sensitise.sp | every delay, clear and preset arc, each side state, each output edge | output starts within 10% of the supply of its old rail and ends within 10% of the new one |
| delay and transition | delay.sp | shipped grid and the centre of every grid cell (85 points at tt), edge midpoints where a centre or the curvature asks, one deck an output edge | trig/targ at the library's thresholds; the output must settle within 5% of its rail |
| setup, hold | constraint.sp | 3 x 3 shipped grid, one deck a data direction and history (Stimulus histories) | seeded search to 1 ps on the offset; a trial passes when Q ends right and clock to Q is within 110% of the reference |
| min_pulse_width | pulse.sp | 3 shipped slews, high and low | seeded search, the same criterion, both stored values, the wider width written |
| capacitance | capacitance.sp | each input, every state of the other inputs and the stored bit, rising and falling, at the middle slew | charge over the swing; the largest of each direction |
| leakage | leakage_state.sp, leakage.sp | each state of the arc file | supply power at an operating point seeded from a transient that wrote the state |
| recovery, removal | constraint.sp with constraint_ff.inc (recovery) or constraint_removal.inc (removal) | 3 x 3 shipped grid, the release direction only | seeded search to 1 ps on the release offset; recovery as setup, with a reference at every point; removal ends at the forced state and never leaves it by more than 10% of the supply |
| latch setup, hold | constraint.sp with constraint_latch.inc | 3 x 3 shipped grid, one deck a data direction | seeded search to 1 ps; Q ends right, never leaves the level it keeps by more than 10% of the supply, and (setup) D to Q stays within 110% of the reference |

A flip-flop trial's judgement is templates/constraint_ff.inc and a latch trial's constraint_latch.inc; both are filled into constraint.sp, so the flip-flop decks are the same text as before the latch was added and hit the same cache entries.

## Side states

Where a constraint arc has several sensitising states of its other inputs (edfxtp_1: DE with D at 0 and with D at 1), every state runs at the two opposite corners of the grid as a one-point table with the whole grid's timeline and the full bracket (lib/measure/sides.tcl, `side_table` and `constraint_sides`). The state whose values are larger at both corners runs on the whole grid. The smaller margin of the two corners is its lead, and the others run at the middle point to confirm it. A state that beats it there, or whose corners disagree with it, runs in full as well, and the written table takes the larger value at each point. A state that runs in full does so under every stimulus history of the arc (Stimulus histories), while the corners and the third point use the reopen history alone. result.tcl keeps the screen, the chosen state, the leads and the confirmation (key `sides`), and the run prints them.

A data enable that goes inactive before the clock, or comes back active in hold, keeps the old state in a passing trial, and the level it must not take would load D. Such a trial is judged by the kept level, as removal is: the output ends at the old state and never leaves it by more than 10% of the supply.

The four DE tables of edfxtp_1 at tt (`make cells` at commit 2826e66), ours against the shipped values:

| table | states run in full | transients | ours (ps) | ours minus shipped (ps) |
|---|---|---|---|---|
| setup, DE rising | D 0 and D 1 (corners disagree) | 302 | 159.2 to 449.2 | +43.3 to +114.1 |
| setup, DE falling | D 1 (lead 33.1 ps, D 0 at the middle point 304.2 ps), under reopen and dc | 277 | 57.1 to 724.1 | +0.9 to +32.9 |
| hold, DE rising | D 1 and D 0 (corners disagree) | 367 | -353.6 to -60.6 | -33.1 to +102.3 |
| hold, DE falling | D 0 and D 1 (D 1 beat D 0 at the middle point) | 327 | -563.5 to -42.0 | -85.6 to +23.3 |

Where two states run in full, the written table is the larger value of both at each point, so it lies above a table of either state alone. The shipped tables are read for this comparison only.

Delay and pulse-width arcs are screened the same way (`delay_sides` in lib/measure/delay.tcl, `async_pulse_sides` in lib/measure/pulse.tcl). A delay arc runs every state at the first and last points of its shipped grid and confirms at the middle point. The slowest state runs the whole table with its own probe and grid decision, and a state that runs in full later takes the first table's decks. Where states cross, the larger delay bends where neither state does, so the merged table can ask for points that no state measured. Those points (edge midpoints, then added rows and columns, at most two rounds) are measured in every state run in full, and the larger delay and the larger transition are written at each point. A pulse-width arc runs the states at the first and last slew and confirms at the middle slew. The written timing group carries a comment that names the state written and its lead, and `make cells` lists every screen in reports/cells_tt.md.

The dfrtp_4 clear arc (RESET_B to Q) and the RESET_B pulse width have four states each, the levels of CLK and D while RESET_B falls. The clock writes Q = 1 with RESET_B released, returns to idle, moves to its side level, D follows, and then RESET_B makes the measured edge. In the first run at tt (`isotau characterise` at commit 6575c2d with the change in the tree):

| table | screen at the first and last points | written | run in full | transients |
|---|---|---|---|---|
| RESET_B to Q, cell_fall | CLK=0: 275.9 and 1482.4 ps, CLK=1: 276.3 and 1434.7 ps (D moves either by 1 fs) | CLK=0 D=0 leads at the last point, CLK=1 at the first | all four: the corners disagree for CLK=1, and CLK=0 D=1 beat the written value by 0.8 fs at the middle point | 673 |
| RESET_B low pulse width | CLK=0: 345.1 and 2500.0 ps, CLK=1: 310.5 and 2500.0 ps | CLK=0 D=0, equal to CLK=0 D=1 | CLK=0 D=0 | 88 |

Where the states cross, CLK=1 writes 124 of the 164 points of the clear arc and CLK=0 the other 40, and the largest spread between states at one point is 50.2 ps. The written clear arc lies 0.94% (cell_fall) and 6.90% (fall_transition) from the shipped table at the median of the 49 shipped points. A deck written apart from lib/measure gave 380.13 ps at 0.122 ns and 16.6 fF for CLK=0 D=0, against 380.12 ps in that state's table. The pulse width is 23.7 ps above the shipped table at 0.01 ns. At 0.5 and 1.5 ns it equals the full ramp, the narrowest pulse that still reaches the rail, as the shipped table does. A short pulse with CLK at 0 lets Q return to 1.80 V. With CLK at 1, Q clears but late: 30% inside the written 833.3 ps at 0.5 ns, Q clears 59.3% after its reference.

## Stimulus histories

A node of a storage loop that floats while the loop is open keeps the charge its history left there. In dlxtn_1 the node a_644_413 between the keeper pfets floats while the latch is open. It sits at 1.80 V after a DC start with the latch open and at 1.01 V after a close and reopen, and the D-rise hold boundary moves by more than 2 ps between the two. Every constraint table is therefore measured under several histories:

| history | before the trial | how the old state is held | cells |
|---|---|---|---|
| reopen | the clock pulses once (T_INIT to T_RETURN) with the inputs at the old state's levels, then every input steps to its trial level | written by the pulse | all |
| other | the same pulse with the inputs at the other state's levels, so the loop closes on the other state; then every input steps to its trial level | a latch takes it through its open gate; a flip-flop's asserted clear or preset forces it | latches, and the recovery and removal of flip-flops |
| dc | the clock stays idle from the operating point, so the loop that the trial edge closes is open from the start, and every input starts at its trial level | a latch takes it through its open gate; a flip-flop's slave, closed at the operating point, is held at the old state's code by `.ic` on its two loop nodes while the operating point is solved, and released when the transient starts | all |

A flip-flop's setup and hold have no `other` history, because the pulse also writes the slave, which must hold the old state when the trial starts. Its recovery and removal have one, because the asserted pin clears or presets the slave again before the trial; on dfrtp_4 at tt that history gave the largest removal, 9.4 to 15.6 ps above the other two at the corners and centre (review of the history change, doc/design_review.rst). The slave codes come from discovery (`state_codes` in the storage entry of a flip-flop's arc file), and ngspice agrees with them on dfxtp_1 at tt: an operating point with CLK low and a_891_413 set high gives Q at 1.80 V for D at either level. Every trial of every history checks that the output sits at its old level just before the edge, so a history that holds the wrong state stops the run. That check stopped edfxtp_1 while the code was given by `.nodeset`: its operating point needs gmin stepping, the node set is dropped there, and the slave settled in the other state (Q at 1.80 V where 0 was set). With `.ic` the slave holds the code in every DC-start deck of dfxtp_1, dfrtp_4 and edfxtp_1.

The reopen table runs on the whole grid first (lib/measure/sides.tcl, `history_table` and `constraint_histories`). Each other history then runs at the two opposite corners and the centre, in one deck in which each point is searched alone on its full bracket with its own reference. A history whose value is the largest at any of the three points, and above the reopen value there, also runs on the whole grid, and the written table takes the largest value at each point. This covers a lead that changes sign or place between the screened points. A lead that shows at none of the three points is not seen. result.tcl keeps the screen under the key `histories`, and the run prints it.

The `other` history was added after a probe of the two-history tables: at the written D-rise hold of dlxtn_1 (-129.7 ps at 0.5 ns slews and 0.5 fF), a latch that had closed on 1 and reopened before D fell took the new value at the written value plus 1 to 5 ps.

`isotau check-constraints` runs the written value plus the stop width and the value 30% inside it under every history of the arc, at the middle of every written table, with the history pulse, bracket and windows of the table's own grid. tests/sim/history.test does the same for the four dlxtn_1 tables in `make test-sim`, and also at the first clock slew with the last data slew, a point that no screen runs.

In the CI run of commit ff51a5e on 8 cores, the screen gave, as the reopen value minus each other history's:

| table | other, corners and centre (ps) | dc, corners and centre (ps) | run in full | transients | written table moved |
|---|---|---|---|---|---|
| dfxtp_1 setup, D rise | | 0.0, +1.2, +1.0 | reopen | 132 | no |
| dfxtp_1 setup, D fall | | +6.2, +7.4, +6.1 | reopen | 134 | no |
| dfxtp_1 hold, D rise | | +0.6, +1.1, +0.7 | reopen | 117 | no |
| dfxtp_1 hold, D fall | | +3.1, +9.8, +5.4 | reopen | 133 | no |
| dlxtn_1 setup, D rise | +15.6, +13.5, +14.1 | +6.9, +4.7, +6.0 | reopen | 170 | no |
| dlxtn_1 setup, D fall | +1.2, +2.6, +2.0 | 0.0, +0.1, +0.1 | reopen | 187 | no |
| dlxtn_1 hold, D rise | -12.5, -12.0, -11.2 | -5.6, -4.5, -4.4 | reopen, other | 228 | +11.5 to +13.5 ps at all 9 points |
| dlxtn_1 hold, D fall | -2.5, -3.8, -2.8 | -1.2, -0.7, -0.3 | reopen, other | 238 | +2.5 to +3.5 ps at all 9 points |

The moves are against the tables of commit e76414e, which ran the reopen history alone. The DC start leads the reopen history in both hold tables but never the other history, so it stays at its screen there. A screen costs 48 transients a history, so the eight tables took 1339 transients against 626 for the reopen tables alone. The 20 checks at the middle points all pass, and every run 30% inside ends in the wrong state or pushes out past 10%.
## Recovery and removal

Recovery and removal time the release of an asynchronous clear or preset against the clock edge, with the release as the data edge. The state after each edge follows the group's clear and preset before its next state (clear_preset_var1 decides where both are asserted), so the pin is asserted with the side inputs, the output sits at the forced level, and only the release direction has a table. A recovery trial passes when the clock captures D within the 10% push-out, as a setup trial does. Its reference runs at every point, because clock to Q after a release depends on the release slew (499.66, 498.63 and 498.51 ps at release slews of 0.01, 0.5 and 1.5 ns on dfrtp_4), and one reference a row failed the written-value check at 10.16% push-out. A removal trial passes when the clock edge is still blocked: the output ends at the forced level and never leaves it by more than 10% of the supply, in a run that lasts until the release has ended and the point's window after it.

The first run on dfrtp_4 at tt, under the close-and-reopen history alone, put the removal 75.1 to 143.2 ps below the shipped table. The cause is the history. After a close on the other state the asserted reset clears Q again before the trial, and removal is then 65.6 to 121.3 ps larger at the screened points, so that history runs in full and is written. In `make cells` at commit 2826e66 the tables are, ours minus shipped, a recovery from -4.6 to +78.6 ps (200 transients) and a removal from -46.3 to +10.6 ps (268 transients).

tests/sim/recovery.test checks the middle point of both tables in the committed dfrtp_4 sample with a deck of its own, written apart from lib/measure and the templates. The reference with RESET_B released 4 ns early gives 498.80 ps. At the written recovery of -207.0 ps plus 1 ps, Q pushes out by 9.46%, and 30% inside it pushes out by 17.56%. At the written removal of 555.5 ps plus 1 ps, Q moves by 0.5 mV, and 30% inside it the clock captures D (1.80 V). The earlier removal of 482.9 ps fails this test, because Q is captured at 483.9 ps.

## Cells beyond the CI sample

`make cells` builds dfrtp_4 and edfxtp_1 beside the CI sample into one library at tt, and `signoff run signoff/hd_cells.toml` judges all four. reports/cells_tt.md holds the run with its verdict, medians, side states and times. The figures below are from `make cells` on a clean clone of commit 0402ccc (1732 s on 6 cores, SIGNOFF PASS, stopped in `isotau mtbf` of edfxtp_1) and its reruns on that run's cache at 7b38054 and 2051cc3 (73 s, SIGNOFF PASS, exit 0), against the shipped tt tables. The delay and constraint tables are those of the run at commit 2826e66 that the notes above quote.

| cell | clock to Q median, rise and fall | tau rise and fall (ps) | Tw rise and fall (ns) | worst unseen point | MTBF |
|---|---|---|---|---|---|
| dfrtp_4 | 2.04% and 5.12% | 74.27 and 73.09 | 2.173 and 16.58 | -1.00% (k 18, rise) | not reported (D-rise back-edge fit refused) |
| edfxtp_1 | 8.59% and 3.64% | 61.59 and 58.16 | 1.445 and 119.1 | -0.52% (k 18, fall) | not designed with (synchronizer and window counts miss) |

The MTBF model needs a slave tail after the clock's back edge. With the clock high for 0.5 ns, dfrtp_4 D rise climbs to 994 ps at k 14.75 and then stays between 990 and 1035 ps to k 18, so the back edge decides the state and no point reaches the slave threshold of 1067 ps. edfxtp_1 has a slave tail in both directions, but a slow one: 109.3 ps (D rise) and 94.3 ps (D fall) against a master of 61.6 and 58.2 ps. A two-flop synchronizer of edfxtp_1 shrinks its window by e every 80.40 ps (D rise) and 80.19 ps (D fall) of period, so the formula with the written tau is 23% short of it and would overstate MTBF, and the two-piece model is 2.0% and 10.3% short. With the 0.5 ns high time the keep side's unresolved offsets of edfxtp_1 also reach past the window grid, so those two counts cannot be made. Both cells stand on signoff/pending (`isotau:mtbf:CELL`), and `isotau mtbf` gives no figure to design with for them.

## Run cache and run folders

A run's cache key is the SHA-256 of the deck, the ngspice version and the content of every file that ngspice reads, following `.include` and `.lib` to the bottom, with the run folder's .spiceinit. The checkout's own path is hashed as a mark, so a moved or copied checkout hits the same entries. An entry in build/cache is one file, KEY.log, holding the run's log under a first line that gives the log's SHA-256 and size. Results are never stored beside the log. On every hit the checksum and size are checked and the RESULT records are parsed again from the log, with the same rules as a fresh run.

An entry whose first line, size or checksum fails (a number edited by hand, a file cut short, an entry written by an older isotau) is reported on stderr by name, deleted and run again, so it can never reach a table. tests/ngspice.test holds both cases: one number edited in an entry, which returned the edited value before the checksum was added, and an entry cut in half.

Before its deck is written, a run folder is locked with build/runs/CORNER/CELL/ANALYSIS/lock, which names the holding process, its host, its command and the time it took the lock. A second make that reaches a held folder stops at once with an error that names the holder. A lock whose process no longer runs on this host is reported and taken over. ngspice is started under `setpriv --pdeathsig KILL`, so the kernel kills it when the isotau process that started it ends. This matters because make passes SIGTERM to its running recipe alone, and a killed make would otherwise leave ngspice writing into a folder whose lock already looks stale. A recipe that runs several commands through its shell (`make check`) starts each under the same guard with `setpriv --pdeathsig TERM`, so each dies with the recipe's shell. A lock held by a zombie counts as stale, because an orphan can wait a second or more to be reaped. tests/interrupt.test stops a real `make lib` and `make check` with SIGTERM and with SIGINT during an analysis and reruns them. Every file that isotau writes goes through a temporary name of its own (the process id and a microsecond count) and a rename, so two processes never share a temporary file.

Before any rule runs, make calls `isotau inputs`, which stops on a missing corner file, an empty or unset PDK_ROOT, or a cell without a subcircuit in the kit's SPICE, naming each. Cell names are matched exactly, and a name that differs from a kit cell only in case is refused with the kit's spelling. The check then reads each cell's subcircuit fully with discovery's own reader and device types, in the copy under build/netlists while make keeps it and in the kit's SPICE otherwise, and refuses what discovery would refuse, so a cut netlist stops make with its file and line as make's last line. The generated makefiles are included with `include`, not `-include`, because GNU make drops a failure while it makes an `-include`d file and later reports "No rule to make target" for the arc file instead.

The check also keeps three stamps. build/netlists/kit.txt holds the kit SPICE file's path and SHA-256, and the netlist copies and extracted views depend on it, because every file of the installed kit carries the same 1970 time. build/arcs/models.txt holds the path and SHA-256 of each file of the tt model section, and every arc file depends on it for the same reason. build/lib/CORNER/request.txt holds the cell set that make was asked for and is a prerequisite of the merged library, so a new set merges again. build/lib/CORNER/cells.txt names the cells of the merged library. The merge writes the library beside its final name and then, under the lock of build/lib/CORNER, renames the library and cells.txt into place and drops a request for another set, so the make that asked for that set merges again. The check reads the request and compares the library's cells with cells.txt under the same lock, and a library that disagrees with its cells.txt is reported and merged again. The library of the last good run therefore stays in place until a complete one replaces it, and it always holds exactly the cells that cells.txt names. Make keeps no file as an intermediate (`.NOTINTERMEDIATE:`), so a deleted cell library or result is made again, from the cache where its key hits.

## Time windows

Windows follow the corner's grid. Before the delay table, a probe at the largest shipped slew and the smallest and largest load runs with a window of eight largest slews, and the window of every point is then 1.5 times delay plus three transitions of the probe, interpolated in load. The related input stays active for one window after the writing edge, so that the output settles at its old rail. A clock's return to idle moves only internal nodes, so the measured edge follows it by half the largest ramp whatever the load. A combinational arc's input moves the output when it returns, so it idles for another window (at least half the largest ramp). Against the flow of commit 7ea2529, whose clocks idled for a whole window, the delay and transition tables of dfxtp_1 and dlxtn_1 moved by 0.13% at most (`make -j8 lib` on the tree of commit e303a17).

A constraint or pulse transient spans its own trial. The first point's bracket is the largest clock ramp plus the largest data ramp on either side of the edge (14 halvings to 1 ps at tt), and a later point's bracket holds its own two ramps and the window (half the largest ramp). Each trial starts its data edge a window after the inputs reach their levels, places its clock edge after that data edge and after the point's quiet gap (its own ramps and the window, so that the first data level and the side inputs settle before the edge), and ends a clock ramp and the point's own window (half its larger ramp, at least half the window) after it. The replay checks every point's own window against the settling of its reference pushed out to the limit. A pulse trial ends a ramp and a window after its trailing edge, and its widest pulse holds its own ramp and the window.

The window before the data edge matters for a latch. In the flow of commit 7ea2529 the data edge of a reference run came right after the latch opened, and the dlxtn_1 setup reference (D to Q with D far before the closing edge) at a data slew of 0.01 ns was 343.7 ps (rise) and 228.3 ps (fall). A run of this change before the window was added gave 311.6 ps and 213.4 ps wherever a point's quiet gap had moved the data edge later, which showed the cause. With the window the reference is 311.6 ps and 213.4 ps in every row, beside 309.2 ps and 211.8 ps in our D to Q table at the same slew and a 0.5 fF load, and the written latch setup of the first column moved by 3.1 to 28.0 ps (`make -j8 lib` on the tree of commit 7ef513e). The flip-flop tables, whose references are clock to Q, did not move by more than 0.9 ps.

## Seeded search

A constraint or pulse-width table is searched point by point in one deck, in rows of one clock slew, and the replay in lib/measure/search.tcl runs the same search again from the printed trials and checks every offset. The first point runs its reference, then the near end of its full bracket, and halves the bracket to the 1 ps stop width. A later point starts from a bracket around the value predicted from its measured neighbours. Each end is judged by the same rule as before, and a bracket whose ends do not straddle is doubled on the side of the boundary until they do. After six doublings the point falls back to its full bracket, says so on the run's output, and lists itself under `fallbacks` in result.tcl. Every point's count of transients is in result.tcl (`point_transients`).

| point | predicted from | half width |
|---|---|---|
| first row or first column | the left neighbour (first column: the one above) | 16 ps |
| inside the table | the plane through the left, upper and upper left neighbours | 1 ps |
| pulse width, second point | the first point (the other stored value at the same slew) | 16 ps |
| pulse width, later points | the same stored value at the slew before, after the narrowest pulse | 16 ps |

A flip-flop's reference (clock to Q with the data far from the edge) does not depend on the data slew, so it runs once a row. A latch's setup reference (D to Q) does, so it runs at every point.

The rule was chosen by running the search on the eight setup and hold tables that full-bracket bisection wrote for dfxtp_1 and dlxtn_1 at tt (tests/fixtures/constraint_tables), with each table's values as the boundary. tests/search.test keeps the count of each candidate:

| candidate | transients a point |
|---|---|
| the rule above | 8.60 |
| 2 ps inside the table | 8.69 |
| 32 ps at the edges | 8.71 |
| 8 ps at the edges | 8.75 |
| linear along the data slew from the two left neighbours | 9.88 |
| one neighbour everywhere | 10.81 |

In the `make -j8 lib` run of the tree of commit 7ef513e the dfxtp_1 tables took 84, 86, 69 and 85 transients (setup rise and fall, hold rise and fall), 9.0 a point against 16 with full bisection, and no point fell back. The written setup and hold values lie within 0.9 ps of the full-bracket values of commit 7ea2529 and the pulse widths within 0.05 ps. The pulse tables took 33 and 32 transients against 36.

## Grid

The written index is the shipped one unless a midpoint says otherwise. A midpoint whose measured value differs from the bilinear value of its interval by more than half of signoff's arcs bound (2.5% or 1 ps) adds that index value, and a centre that misses adds both. The first deck runs the shipped grid and the centre of every grid cell. An edge midpoint runs in a second deck when an adjacent centre misses its plane by more than half that margin, or when the second difference of the grid values next to the interval says that the interval's midpoint could, and an added index value runs its whole row or column in a third. An edge midpoint that does not run is judged by its centres and the curvature screen only, so a bend that stays inside one interval and shows in neither can pass unseen. On the six 13 x 13 tables of dfxtp_1 and dlxtn_1 at tt of commit 7ea2529 the screen adds the same index values as the full grid (none), running 5 to 23 edge midpoints a table (tests/delay_points.test), and the written grid is the shipped 7 x 7. dfxtp_1 takes 106 transients a table against 171.

## Leakage

The operating point is taken at gmin = 1e-15 S. At the default 1e-12 S the current through gmin across every junction is larger than the cell's own leakage: signoff's runs read 53.61 pW at the configured gmin for the state CLK&!D&Q, where the cell leaks 10.13 pW.

## Written constraints

signoff compares setup, hold and pulse width only at one point and roughly, so `make check` runs `isotau check-constraints` on every written setup and hold at the middle of its grid, under every stimulus history of the arc. The written value plus the 1 ps stop width must end in the right state within the 10% push-out, and the value 30% inside must end in the wrong state or push out by more than 10%. The report is build/reports/constraints_CELL.txt.

## Latches

Discovery finds one latch loop in dlxtn_1, opened by GATE_N low. Its opening edge (GATE_N falling) carries GATE_N to Q as falling_edge, non_unate, and transparency carries D to Q as combinational, positive_unate; the closing edge (GATE_N rising) carries setup_rising and hold_rising of D and the metastability attributes. The latch group is `enable : "!GATE_N"; data_in : "D";`, both from the switch-level function. A latch forced while closed (an asynchronous reset, as in dlrtp_1) stops with a message, because its arcs are not built. The arc file names the opening edge as `opens` beside the closing edge `active` in its clock entry. Every deck that writes a stored value uses the opening edge, so the latch is written as a flip-flop is, by a pulse to the transparent level.

| arc | deck | stimulus |
|---|---|---|
| GATE_N to Q | delay.sp | GATE_N low writes the old value, goes high, D moves to the new value, then GATE_N falls |
| D to Q | delay.sp | GATE_N held low; D writes the old value by a pulse and then makes the measured edge |
| setup, hold on GATE_N rising | constraint.sp | GATE_N low with D at its first level, the data edge, the closing edge |
| pulse width of GATE_N low | pulse.sp | the transparent pulse only, both stored values |

A latch setup trial passes when Q ends at the new level, D to Q (D 50% to Q 50%) is within 110% of the reference trial, in which D changes far before the closing edge, and Q never falls back by more than 10% of the supply once it has first reached 95% of its new rail. A hold trial's Q already shows the captured level before the data edge, so it makes no edge and has no push-out. It passes when Q ends at the captured level and never leaves it by more than 10% of the supply from the earlier of the two edges to the end of the run. At tt this glitch rule alone failed 12 of the 144 D-rise hold trials and 9 of the 144 D-fall hold trials, whose Q ended right after moving 0.19 to 0.48 V. Against the shipped tables the written setup of dlxtn_1 lies between 5.3 ps below and 87.5 ps above, and the hold between 94.0 ps below and 7.7 ps above; our hold is the smaller at 16 of the 18 points. `isotau check-constraints` runs the latch through the same written-value and 30%-inside trials as the flip-flop, and the four checks at the middle of the grid pass, each 30%-inside run ending in the wrong state.

The metastability runs of a latch are the base, step and reltol sweeps. There is no back-edge sweep, because a latch reopens on the clock's back edge, and no MTBF report. A latch's Q follows data that arrives at the far end of the bracket before the clock edge, so the far end measures D to Q from the data edge, and the nominal delay that sets the fit range is that D to Q less the balance offset (191.7 ps for D rise and 139.5 ps for D fall at tt, read at Q's resolved level), which is where Q would resolve with no regeneration at all.

| dlxtn_1 at tt | tau (ps) | Tw (ns) | fitted k | worst unseen | step, reltol moves |
|---|---|---|---|---|---|
| D rise | 62.31 | 0.422 | 12.0 to 16.0 | -1.02% (k 18) | +0.03%, +0.00% |
| D fall | 65.71 | 0.0626 | 12.0 to 16.0 | -0.55% (k 18) | +0.05%, +0.02% |

While the loop balances, Q stands near 0.6 of the supply, so the runs read t_cq where Q resolves (Metastability). The local slope of the D-rise curve between neighbouring points climbs from 60.6 ps at k 12.5 to 63.7 ps at k 16, and the fit carries a worst residual of 2.4 ps.

The delay tables of dlxtn_1 sit above the shipped ones at the median: 9.2% (GATE_N to Q, fall) and 9.3% (rise), with D to Q at 5.8% and 5.9%. The clock-to-Q gate, which takes GATE_N to Q for a latch, passes at 10%, close to the bound.

## Arc sets

`make arcset` compares the arcs of each arc file with those of the shipped tt Liberty before any deck runs (lib/arcset.tcl). An arc is the triple of pin, related pin and timing_type. Every timing group under every pin of the shipped cell counts, a group without timing_type as combinational, and a triple found twice on one side counts once. A triple on one side only is a missing or an extra row, and an arc between the same two pins with another type on the other side is one row naming both types. The ff or latch group is compared by function, with truth tables over the union of both sides' variables, and a statetable is a row of its own because it is not compared. Every cell with a row must stand on signoff/pending as `isotau:arcset:CELL`, and such a row whose cell has become equal fails as stale. dfxtp_1 (4 arcs) and dlxtn_1 (5 arcs) are equal to the shipped cells, groups included, so build/reports/arcset.txt has no rows.

The comparison runs over the whole kit. Discovery runs on every subcircuit of sky130_fd_sc_hd.spice in which it finds a storage loop broken by a clocked element, and on every cell whose shipped tt Liberty has an ff, latch, statetable or clock_gating_integrated_cell group, so a cell found by one side only is a row of its own. A loop without a clocked element (the seven lpflow_lsbuf level shifters, whose cross-coupled pull-ups hold a loop) is counted and not compared, and so is a loop that never holds a value (the full adders and three-input xor and xnor cells gate a node through its own loop). A cell whose discovery stops is a row that names the cell and the cause. reports/arcset.md is the summary of the run named in its first line (`make arcset-report`). In the run at the commit it names, 69 cells were found: 48 equal to the shipped Liberty, none differing and 21 stopped, each on signoff/pending. The stopped cells are the six clock gates (not built yet), the ten latches with reset (asynchronous pins of latches are not built yet) and the five scan flip-flops with data enable (sedfxbp and sedfxtp, whose next state discovery cannot yet split into scan select and data enable). Nine cells hold only a loop that never holds a value and seven only a loop without a clocked element. In the run that reports/arcset.md names the kit took 58.3 s in one process, 30 s of it reading the shipped Liberty, while a 2-core CI run and other probes shared the machine (45.9 s alone at commit ae042b6).

The switch-level evaluation settles the queued channel-connected components in topological order. Before, a falling clock could reach the master and slave through the first clock inverter while the second still held its old value. For that moment both phases were high, and a flip-flop with asynchronous set (dfstp_1) lost its slave bit to X, which discovery reported as a bit changed at both edges. tests/cases/ms_set.spice keeps that case, and dfstp, dfsbp, sdfstp, sdfsbp and six scan flip-flops with reset now discover and equal the shipped cells.

## Device types

The reader types every element of a cell from the model card that it reaches in the tt section of sky130A/libs.tech/combined/sky130.lib.spice (lib/spice.tcl). A kit device is an X instance of a wrapper subcircuit such as sky130_fd_pr__pfet_01v8_hvt, so the reader follows it to the wrapper's primitive element and then to that model's bin cards, which must all be nmos or all pmos. Includes are followed relative to the file that names them, and special_nfet_01v8 is reached only that way. The section is read once a process, and the checksums of its 119 files are a prerequisite of every arc file (build/arcs/models.txt, Run cache and run folders), so a changed model file remakes discovery. A resistor joins its two nodes, and a diode or capacitor does not switch; both are kept in the arc file's `passive` entry, which no cell of the first library has. An instance of another kit cell (macro_sparecell) is flattened first. An element whose model resolves to no primitive stops discovery with its file, line, name and model. A model that no library holds is typed by its name (nfet or pfet) for the synthetic netlists of the unit tests, and such a device never reaches an arc file. conb_1, diode_2 and macro_sparecell are counted by `make arcset` and none of them stops.

## Mapping

`make map` maps synth/sync2.v and synth/sync3.v onto the written library (lib/synth.tcl). Each file holds a synchronizer without reset and one with a synchronous active-low reset. Yosys runs `synth -top`, then `dfflibmap` with our library alone, then `abc` with the kit's shipped Liberty of the corner, so a reset becomes a kit gate in front of D of our plain flip-flop. The mapped netlist is read back and every instance is classified: a register is a Yosys internal flip-flop or latch, or a cell whose Liberty holds an ff, latch or statetable group. A design passes when every register is one of our cells, every other cell is a kit cell and it holds the 2 or 3 registers it asks for. Scripts, logs and netlists stay in build/synth/.

| design | top | registers | other cells |
|---|---|---|---|
| sync2.v | sync2 | dfxtp_1 x 2 | none |
| sync2.v | sync2_reset | dfxtp_1 x 2 | and2_0 x 2 |
| sync3.v | sync3 | dfxtp_1 x 3 | none |
| sync3.v | sync3_reset | dfxtp_1 x 3 | and2_0 x 3 |

The check goes by cell name, and dfflibmap sees only our library, which is what makes a register of our name one of our cells.

## Timed paths

`make paths` times a dfxtp_1 launching into a dfxtp_1 (sta/flop_flop.v) and a dfxtp_1 launching through a dlxtn_1 into a dfxtp_1 (sta/flop_latch_flop.v) with OpenSTA on the written library, and ngspice simulates the same netlists built from the extracted subcircuits of our cells with the same ramps, wire capacitors and loads (templates/path.sp, lib/paths.tcl). The latch's GATE_N is driven by clk_latch, which falls with the launching edge of clk, so the latch is transparent when the new data arrives and path 2 runs through D to Q. Clocks are propagated, so the clock pins see the ports' input transition. The figure is the data arrival at the capturing D pin, counted from the 50% point of the launching edge at U1/CLK, for a rising and a falling data edge. OpenSTA reports path 2 from the latch with the borrowed time given to its startpoint, and its data arrival time still counts from clk's edge at 0. The error is \|STA - ngspice\| / ngspice, and the worst over both paths and edges must be at most 10%. A miss fails `make check` and never becomes a pending row, and a netlist whose cell is missing from the library stops naming the cell and instance.

| condition | value |
|---|---|
| period of clk and clk_latch | 4 ns |
| clk | rises at 0, falls at 2 ns |
| clk_latch (GATE_N) | rises at 2 ns, falls at 4 ns |
| input slew on every input port, 20 to 80% | 0.1 ns (a 0.167 ns ramp) |
| wire capacitance on each internal net | 0.005 pF |
| load on each output port | 0.01 pF |

| path | edge | STA (ps) | ngspice (ps) | error |
|---|---|---|---|---|
| flop_flop | rise | 354.8 | 352.8 | 0.57% |
| flop_flop | fall | 349.5 | 349.1 | 0.10% |
| flop_latch_flop | rise | 740.6 | 740.9 | 0.04% |
| flop_latch_flop | fall | 606.3 | 608.2 | 0.30% |

Halving the ngspice step to 1 ps moved path 1 by 0.03 ps. tests/paths.test sums our cell_rise and cell_fall at the slew and load that the STA report shows for path 1 (0.1 ns, 0.00683 pF) and gets 0.35483 and 0.34945 ns against STA's 0.35482 and 0.34945 ns. For path 2 it adds dfxtp_1's clock to Q into the wire and the latch's D pin to the latch's D to Q at the D slew and Q load of the report, 0.74065 and 0.60635 ns against STA's 0.74064 and 0.60634 ns.

## Metastability

The setup arc of the data pin carries tau and Tw for each data direction, written as the define()'d attributes metastability_tau_rise, _fall and metastability_window_rise, _fall in the library's time unit. rise and fall name the data edge. Every run drives the clock and the data pin with 30 ps slews (a 50 ps ramp) and loads Q with the data pin's capacitance from our own capacitance result (1.828 fF for dfxtp_1 at tt), which is the load of a flop driving a flop. The old state is written by a clock edge in the same transient, and the measured clock edge stays high to the end of the run unless the run is of the back-edge kind.

t_cq runs from the clock's 50% point to Q's last crossing of its resolved level, 10% of the supply short of its new rail (1.62 V rising, 0.18 V falling at tt). Where the loop sits at its balance point, Q stands at its old rail in dfxtp_1 with the clock high, but near 0.6 of the supply in dlxtn_1 and in dfxtp_1's slave after the clock falls. A rising Q there crosses 50% before the loop decides, so a 50% reading would follow Q's own threshold and not the regeneration that MTBF extrapolates. The far end that gives the nominal is read at the same level. The figures of this section come from `make cells` on a clean clone of commit 0402ccc with its rerun at 2051cc3 (reports/cells_tt.md), whose dfxtp_1 and dlxtn_1 runs are those of the CI sample, and from the MTBF report that `make mtbf-report` wrote on that build at commit c8e985f (reports/mtbf_sky130_fd_sc_hd__dfxtp_1_tt_025C_1v80.md).

### One process a sweep

templates/meta.sp runs, in one ngspice process:

| step | runs | what it gives |
|---|---|---|
| bracket ends | 2 | data far before the edge must capture (its clock to Q is the nominal), data far after must keep |
| balance point | up to 60 | bisection on the data to clock offset until the bracket is under 1e-22 s; the decision is Q's side of the supply midpoint at the end of the run |
| sweep | 13 | offsets balance + 10^-k s, k = 10.0 to 16.0 in steps of 0.5, on the early side, where Q switches; t_cq from clock 50% to Q's resolved level, which meas gives to about 1 fs |
| unseen points | 20 | k + 0.25 between the swept points and k 16.25 to 18.0 past them, never fitted |

The bracket is both ramps plus the nominal clock to Q on either side of the edge, padded by the odd factor that keeps edges off round times. The nominal clock to Q is the larger of cell_rise and cell_fall of our delay tables at the run's slew and load, so the bracket and the decision time follow the corner. Each run ends sixteen nominal clocks to Q after the edge (4.84 ns at tt), and the replay refuses a sweep whose slowest point resolves past half of that. The back-edge sweeps of the larger flip-flops set that length: at k 18 dfrtp_4 D fall resolves 2.47 ns after the edge and edfxtp_1 D fall 1.97 ns, about 5.1 and 5.6 nominal clocks to Q. At tt the bisection stops after 43 halvings. Offsets enter the deck as a vector of 10^-k written with 17 digits and are added to the balance point inside the process, so no offset passes through text. A swept point whose output never makes its edge refuses the sweep, naming the side.

Four sweeps run for each data direction:

| kind | maximum step | reltol | clock | k | unseen |
|---|---|---|---|---|---|
| base | 2 ps | 1e-4 | held high | 10.0 to 16.0 by 0.5 | 10.25 to 15.75, 16.25 to 18.0 |
| step | 1 ps | 1e-4 | held high | 10.0 to 16.0 by 0.5 | none |
| reltol | 2 ps | 1e-5 | held high | 10.0 to 16.0 by 0.5 | none |
| high | 2 ps | 1e-4 | falls 0.5 ns after the edge | 10.0 to 18.0 by 0.25 | none |

The base settings are those of the tables.

### Fit

lib/fit.tcl chooses the fit range first: the tail of swept points whose clock to Q is at least the nominal plus 2 tau, starting from the slope of the last two points and refitted until the range stops changing. Fewer than 4 points refuse the fit. Least squares of t_cq against ln(delta t) gives tau as the negative slope and Tw = exp(intercept / tau). A fit whose range leaves fewer than 5 unseen points strictly inside it is refused as well, because the unseen-point check could not run. The step and reltol sweeps are fitted the same way, and tau must move under 1% in both, or the fit is refused and the attributes are left out. A refused fit passes `make check-meta` only where signoff/pending lists the cell and corner as `isotau:metastability:CELL/CORNER`.

Where the curve still bends at the start of the range, the fit takes the bend in. D fall of dfxtp_1 at tt is fitted over k 12.0 to 16.0, where the local tau between neighbouring points climbs from 55.5 ps to 65.7 ps; the written tau is 63.3 ps and Tw 1.62 ns, while a fit from k 14.0 alone gives 65.5 ps and 1.02 ns. The unseen points to k 18 stay within 0.95%, so the gate does not see it, and the report prints the local spread beside each fit.

`make check-meta` reads tau and Tw back from the merged library, converts them with its time unit, and predicts every unseen point strictly inside the fit range and every one past its last k, down to k 18, because MTBF extrapolates the log law deeper still. Each must agree with its direct run to 5% or 2 ps, whichever is larger. A miss exits non-zero with the point and its error, and a sweep with no unseen point past the range fails. Unseen points before the first fitted k lie where the nominal delay still counts and are not judged. At tt the worst of dfxtp_1 is -0.95% (D fall, k 18) and of dlxtn_1 -1.02% (D rise, k 18).

### Back edge

With the clock falling 0.5 ns after the capturing edge, an offset that the master has not resolved by then passes to the slave, which resolves it on its own. The high sweep is fitted in two pieces, both counted from the clock edge. Up to the knee at the high time the master's line holds. A master that decides at the back edge shows on Q a nominal clock to Q later, so the slave piece is fitted over the points at least the nominal plus 2 tau past the knee: t_cq = c + tau_slave ln(Tw / delta t), and the stall is the offset between the two lines at the knee. The exponent at a resolution time S is S / tau before the knee and t_knee / tau + (S - t_knee - stall) / tau_slave after it.

| dfxtp_1 at tt | slave tau (ps) | stall (ps) | fitted k |
|---|---|---|---|
| D rise | 64.13 | +3.9 | 15.5 to 18.0 |
| D fall | 66.96 | -44.5 | 15.5 to 18.0 |

Between the knee and k 15.5 the hand-over swings the local slope of the D-rise curve from 48 to 96 ps, and the range leaves it out. The stall is measured on Q. The probe of the second plan review saw a stall of about 125 ps on the latch nodes with the clock high for 1 ns, which is a different measure.

### Window count

templates/window.sp counts the window by direct simulation. Around the balance point of a sweep (passed with 17 digits, the run settings being the same), a grid of 80 offsets a twentieth of the predicted window apart, 60 on the capture side and 20 on the keep side, is run, and Q is read at the clock edge plus S and at the end of the run. An offset is unresolved when Q at S stands 10% of the supply or more from the rail where it settles, which is the level at which the sweeps read t_cq. S is chosen where the model predicts a window of 1e-14 s with the clock held high and 1e-15 s with the 0.5 ns high time. The counted window must lie within a factor of 1.5 of Tw e^-E(S). An unresolved point at either end of the grid is an error, because the count would be short.

The sweeps that give the model run on the capture side. On the keep side Q may rise part way and fall back, and after the back edge it can stand between levels at S, so those offsets count against the model as well.

| dfxtp_1 at tt | clock | S (ps) | unresolved offsets (capture side) | factor |
|---|---|---|---|---|
| D rise | held high | 764.6 | 20 (20) | 1.000 |
| D rise | high 0.5 ns | 895.0 | 29 (21) | 1.450 |
| D fall | held high | 759.8 | 19 (19) | 0.950 |
| D fall | high 0.5 ns | 884.3 | 22 (21) | 1.100 |

### Synchronizer check

templates/sync.sp (lib/measure/sync.tcl) simulates two flops of the cell in series on one clock at 50% duty: the first flop's Q drives the second flop's D, and the second flop's Q carries the data pin's capacitance. Both slaves start in the old state by `.ic`, from the arc file's state codes, so that the second flop's history does not depend on the operating point. At each of two periods, 4 and 4.5 nominal clocks to Q (1.209 and 1.360 ns at tt), two bisections run to 1e-22 s in one process: the offset at which the first flop's own final state turns with no second clock edge, and the offset at which the second flop's sampled value turns with the second edge at the period. Their distance is the synchronizer's window. Every later bisection starts from 1e-12 s around the balance just found, and both ends of each bracket must decide as they stand for.

The period over which the window shrinks by e, (T2 - T1) / ln(w1 / w2), is compared with each model's:

| model | period per e | limit |
|---|---|---|
| two-piece, each data direction | (T2 - T1) / (E(S2) - E(S1)), S = T - setup, knee at T / 2 | within 5% |
| the specification's formula | the larger written tau | at most 5% short |

A formula whose tau exceeds the synchronizer's period per e predicts a lower MTBF, so only a short one fails. Windows under 1e-19 s, near the bisection's noise, and windows on both sides of the balance point are refused.

| dfxtp_1 at tt | windows (s) | period per e (ps) | two-piece (ps) | formula (ps) |
|---|---|---|---|---|
| D rise | 5.20e-18, 4.87e-19 | 63.81 | 66.79 (+4.67%) | 69.69 (+9.21%) |
| D fall | 2.18e-17, 2.30e-18 | 67.22 | 65.09 (-3.17%) | 69.69 (+3.67%) |

### MTBF

MTBF = e^E / (Tw fc fd), with fd = fc / 10 and Tw the sum of the rise and fall windows. S is 1/fc minus the second flop's setup, counted from the clock edge; the setup is the larger of rise_constraint and fall_constraint of the written library at the run's clock slew and Q's transition into the data pin. The report gives two figures at every frequency:

- the two-piece model, with the knee at 1/(2 fc) and E the smaller of the two directions' exponents;
- the specification's formula, E = S / tau with the larger written tau.

The figure to design with is the smaller of the two where both pass their window counts and synchronizer checks, and the one that passes where only one does. A miss fails `make mtbf` unless signoff/pending lists the cell as `isotau:mtbf:CELL`. A third flop adds the exponent its own curve gains between the fits' nominal t_cq (read at the resolved level) and S. At tt the formula gives the smaller figure for dfxtp_1: 1.77e55, 1.15e17 and 9.92e3 s for two flops at 100, 250 and 500 MHz. The report is build/reports/mtbf_CELL_CORNER.md with the picture meta_CELL_CORNER.png beside it; `make mtbf-report` copies both into reports/.
