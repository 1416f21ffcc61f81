# CI wall times

Each figure is the last line of `.ci/run` in a fresh clone of main with shared/ beside it, CI=true, starting with an empty build/ and an empty run cache. The machine has 8 cores; the 2-core run was pinned with `taskset -c 0,1`, while other simulations ran on cores 2 to 7.

| commit | cores | wall time | verdict |
|---|---|---|---|
| 28d5a1a | 8 | 322 s | SIGNOFF PASS |
| 28d5a1a | 2 (`taskset -c 0,1 bash .ci/run`) | 753 s | SIGNOFF PASS |
| 7e71b67 | 8, HOME unset, shared/ read-only | 249 s | SIGNOFF PASS |

The limit is 60 minutes on 2 cores. The characterisation of dfxtp_1 at tt costs about 20 core-minutes, most of it in the two delay decks (171 transients each, about 3.5 minutes) and the four setup and hold decks (144 transients each, about 3.2 minutes). Sensitising sdfbbp_1 (72 cases) takes about 2.7 minutes.
