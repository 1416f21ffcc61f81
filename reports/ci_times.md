# CI wall times

Each figure is the last line of `.ci/run` in a fresh clone of main with shared/ beside it, CI=true, starting with an empty build/ and an empty run cache. The machine has 8 cores; the 2-core run was pinned with `taskset -c 0,1`, while other simulations ran on cores 2 to 7.

| commit | cores | wall time | verdict |
|---|---|---|---|
| 28d5a1a | 8 | 322 s | SIGNOFF PASS |
| 28d5a1a | 2 (`taskset -c 0,1 bash .ci/run`) | 753 s | SIGNOFF PASS |
| 7e71b67 | 8, HOME unset, shared/ read-only | 249 s | SIGNOFF PASS |
| 0b891d3 | 6 (`taskset -c 2-7`), shared/ read-only | 395 s | SIGNOFF PASS |
| 5156fbc | 6 (`taskset -c 2-7`), HOME empty, shared/ read-only | 473 s | SIGNOFF PASS |
| 5156fbc | 2 (`taskset -c 0,1 bash .ci/run`), shared/ read-only | 1073 s | SIGNOFF PASS |
| 97f8ee5 | 8, HOME empty, shared/ read-only | 638 s | SIGNOFF PASS |
| e89902b | 2 (`taskset -c 0,1 bash .ci/run`), HOME empty, shared/ read-only | 1914 s | SIGNOFF PASS |
| 7ea2529 | 8, HOME empty, shared/ read-only | 553 s | SIGNOFF PASS |
| 6f79973 | 8, HOME empty, shared/ read-only | 438 s | SIGNOFF PASS |
| 6f79973 | 2 (`taskset -c 0,1 bash .ci/run`), HOME empty, shared/ read-only | 1246 s | SIGNOFF PASS |
| fd82ad3 | 8, HOME empty, shared/ read-only | 1114 s | SIGNOFF PASS |
| fd82ad3 | 2 (`taskset -c 0,1 bash .ci/run`), HOME empty, shared/ read-only | 2135 s | SIGNOFF PASS |
| ff51a5e | 8, HOME empty, shared/ read-only | 865 s | SIGNOFF PASS |
| 7549515 | 6 (`taskset -c 2-7`), HOME empty, shared/ read-only | 883 s | SIGNOFF PASS |
| 7549515 | 2 (`taskset -c 0,1 bash .ci/run`), HOME empty, shared/ read-only | 1771 s | SIGNOFF PASS |
| 1f74d1c | 8, HOME empty, shared/ read-only, beside `make -j8 cells` | 1312 s | SIGNOFF PASS |
| 7719003 | 2 (`taskset -c 0,1 bash .ci/run`), HOME empty, shared/ read-only | 1824 s | SIGNOFF PASS |
| 9bd61d2 | 8, HOME empty, shared/ read-only | 788 s | SIGNOFF PASS |
| 749630a | 6 (`taskset -c 2-7`), HOME empty, shared/ read-only | 1572 s | SIGNOFF PASS |
| 749630a | 2 (`taskset -c 0,1 bash .ci/run`), HOME empty, shared/ read-only | 2831 s | SIGNOFF PASS |

The limit is 60 minutes on 2 cores. The characterisation of dfxtp_1 at tt costs about 20 core-minutes, most of it in the two delay decks (171 transients each, about 3.5 minutes) and the four setup and hold decks (144 transients each, about 3.2 minutes). Sensitising sdfbbp_1 (72 cases) takes about 2.7 minutes.

From 0b891d3 on, CI also characterises the metastability of dfxtp_1: eight sweep decks (two data directions, each with the base sweep, the halved step, the tighter reltol and the 0.5 ns high time) and four window-count decks, about 9.5 core-minutes in all by the wall times of the decks, each on its own core. The two runs of each commit went side by side, the 6-core one on cores 2 to 7.

From 97f8ee5 on, CI also characterises dlxtn_1 with its metastability (delay, constraint, pulse, capacitance and leakage decks, and six sweep decks with no back-edge sweep and no window count) and runs the arc-set comparison, the Yosys mapping, the timed paths and the latch simulation test. The two runs went one after the other. Beside the 8-core run only a few short unit-test and OpenSTA runs took a core, and beside the 2-core run only four unit-test runs of a few seconds each. e89902b differs from 97f8ee5 only by a unit test and the method notes.

From 7ef513e on, constraint and pulse tables use the seeded search and delay tables the shipped grid with cell centres (reports/bench.md: dfxtp_1 at tt from 20.08 to 9.80 core-minutes without metastability). The 8-core runs of 7ea2529 and 6f79973 ran with nothing else beside them. Beside the 2-core run of 6f79973, which ran after its 8-core run, only a discovery script (tclsh, one process at a time) ran on the other cores.

From fd82ad3 on, every constraint table also runs the DC-start history (a screen of three points, and a full table where it leads), `isotau check-constraints` checks every table under each history, tests/sim/history.test reruns the dlxtn_1 checks, the kit-wide arc sets type devices from the model cards, and the four faults run as before (208 s of the 8-core run). The 8-core run went beside a review that ran up to two ngspice processes at a time on copies of built trees. The 2-core run started after it, pinned to cores 0 and 1, while the same review went on unpinned on the machine's 8 cores.

From ff51a5e on, latches and the recovery and removal of flip-flops also run a close on the other state, a history runs in full only where it is the largest at a screened point, tests/sim/history.test also checks an unscreened point, and every make reads its cells with device types and hashes the tt model files before any rule runs. Its 8-core run went with nothing else beside it. The two runs of 7549515 went side by side, the 6-core one on cores 2 to 7, with nothing else running.

From 1f74d1c on, the DC-start history holds a flip-flop's slave by `.ic`, so the dfxtp_1 DC-start decks run afresh. From f197d61 on, tests/sim/recovery.test reruns the dfrtp_4 recovery and removal with a deck of its own. The 8-core run of 1f74d1c shared the machine with a `make -j8 cells` of the same tree (up to eight ngspice processes), so its time is not the CI figure. The 2-core run of 7719003 went beside a `make -j6 cells` on cores 2 to 7 of a clean clone of the same commit. The 8-core run of 9bd61d2 went with nothing else beside it, and 9bd61d2 differs from 7719003 by the plan builder merge, a rename and reports.

From c73a16d on, every metastability run reads t_cq at Q's resolved level, the base sweeps run eight unseen points past the sweep (k 16.25 to 18), the back-edge sweeps run to k 18, and each flip-flop runs two synchronizer decks (two flops, two periods, four bisections each, about 156 transients of two cells). tests/sim/sync.test reruns one synchronizer window (66 transients). From 0402ccc on, every metastability, window and synchronizer run lasts sixteen nominal clocks to Q after the edge (was ten), about 40% more simulated time a run. The two runs of 749630a went side by side with nothing else running, the 6-core one on cores 2 to 7; the 2-core run went on alone for its last 21 minutes.
