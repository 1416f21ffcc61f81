# isotau

isotau characterises the sequential cells of sky130_fd_sc_hd from their transistor netlists alone. It reads a cell's subcircuit from the kit's SPICE library, finds its rails, pins, storage loops, clock edge and timing arcs at switch level, and then measures every arc in ngspice 45 on the cell extracted from the kit's layout with C parasitics. The results are written as Liberty, one library for each cell and corner, merged into one library for each corner. OpenSTA and Yosys read what we write, and `signoff` judges it against fresh ngspice runs and the kit's own tables.

The flow is a chain of make targets:

| target | writes | tool |
|---|---|---|
| `netlist` | build/netlists/CELL.spice | lib/spice.tcl |
| `extract` | build/extracted/CELL.spice | `signoff extract` |
| `discover` | build/arcs/CELL.arcs | lib/graph.tcl, lib/discover.tcl |
| `sensitise` | build/runs/CORNER/CELL/sensitise/ | ngspice |
| `lib` | build/runs/CORNER/CELL/ANALYSIS/, build/meta/CORNER/CELL.meta, build/cells/CORNER/CELL.lib, build/lib/CORNER/isotau_hd_CORNER.lib | ngspice, lib/measure, lib/fit.tcl, lib/liberty.tcl |
| `check-meta` | build/reports/meta_CORNER.txt, the unseen-point gate | lib/fit.tcl, lib/report.tcl |
| `mtbf` | build/reports/mtbf_CELL_CORNER.md and meta_CELL_CORNER.png for each flip-flop (window counts, MTBF, picture) | ngspice, lib/mtbf.tcl, gnuplot |
| `arcset` | build/reports/arcset.txt and arcset.md, discovered arcs of every sequential cell of the kit against the shipped Liberty (`arcset-report` copies the summary into reports/) | lib/arcset.tcl |
| `map` | build/synth/, build/reports/mapping.txt (sync2.v and sync3.v mapped onto the written library) | Yosys, lib/synth.tcl |
| `paths` | build/sta/, build/reports/paths.txt, the timed-path gate | OpenSTA, ngspice, lib/paths.tcl |
| `check` | build/signoff/hd/, the clock-to-Q gate, `check-meta`, `mtbf`, `arcset`, `map` and `paths` | `signoff`, lib/report.tcl |
| `cells` | every cell characterised at tt (the CI sample, dfrtp_4 and edfxtp_1) in one library, judged by `signoff run signoff/hd_cells.toml`, with the clock-to-Q gate, `check-constraints`, `check-meta` and `mtbf`; reports/cells_tt.md (run in the background, not in CI) | `signoff`, lib/report.tcl |
| `bench` | reports/bench.md: ngspice core-seconds and transients per analysis of dfxtp_1 at tt from an empty cache, for HEAD and for the commit BENCH_BEFORE names, and the time our reader and OpenSTA take to parse the kit's tt Liberty (`tclsh bin/bench -parse` runs that part alone; not run in CI) | bin/bench, lib/costs.tcl, OpenSTA |

Each analysis is one ngspice process that loops over its points in a `.control` block. Runs are cached under build/cache by the SHA-256 of the deck, the ngspice version and every file that ngspice reads. An entry is the run's log with its checksum, and an entry that fails the checksum is reported, deleted and run again. Each run folder is locked while it runs, so a second make on the same checkout stops at a held folder and names the holder. ngspice dies with the isotau process that started it, and every command that a recipe runs through a shell (the steps of `make check`, their sub-makes and `signoff run`) dies with that shell, so a stopped make leaves no isotau process or ngspice run behind. Make checks the corner, PDK_ROOT and the cells, and reads each cell's netlist with discovery's reader, before any rule runs. The kit netlist and the files of the tt model section are followed by their checksums, since every kit file is dated 1970. The merged library is only ever replaced by a complete one (doc/method.md, Run cache and run folders).

## Set-up

    make lib     # the CI sample: sky130_fd_sc_hd__dfxtp_1 and sky130_fd_sc_hd__dlxtn_1 at tt_025C_1v80
    make test    # the unit tests, without ngspice

A test case that fails today stays in the suite and is listed on signoff/pending as `isotau:test:FILE/NAME`. `make test` prints it as a listed miss and does not count it; a listed case that passes fails the run until its row is dropped.

`make lib CORNER=tt_025C_1v80 CELLS="dfxtp_1"` selects other cells and corners. `make check` runs the sample flow, the simulation tests, `signoff run signoff/hd.toml`, the clock-to-Q gate, the unseen metastability points (`make check-meta`), the MTBF report with its window counts and synchronizer checks (`make mtbf`), the arc-set comparison (`make arcset`), the Yosys mapping (`make map`) and the timed paths (`make paths`). The clock-to-Q gate, the unseen points and the timed paths are accuracy gates: a miss fails `make check` and never becomes a pending row. `make cells` builds the cells beyond the CI sample in the background. It merges every characterised cell into the same build/lib/CORNER library as `make check`, so the two are not run at once in one checkout. `make mtbf-report` copies the MTBF report and its picture into reports/, and `make sample` each cell's library into samples/.

## Tools

| tool | use |
|---|---|
| Tcl 8.6 with tcllib | the flow (tcllib's sha256 for the run cache) |
| ngspice 45 | every measurement |
| `signoff` | the project's sign-off: it extracts the cells and judges the written Liberty |
| OpenSTA (`sta`), Yosys | readers of the written Liberty; Yosys maps the synchronizers, OpenSTA times the paths |
| gnuplot (Debian's gnuplot-nox) | the metastability picture |
| setpriv (Debian's util-linux) | ties each ngspice run to the isotau process that started it, and each command of a shell recipe to its shell |

`signoff run signoff/hd.toml` is the sign-off of this project. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on signoff/pending, which CI prints and which lists every part of the specification not built yet.

## Layout

| folder | holds |
|---|---|
| bin/ | isotau, the command line entry, and bench, the cost benchmark |
| lib/ | Tcl packages (spice, graph, discover, deck, ngspice, runlock, inputs, corner, measure, fit, liberty, mtbf, report, arcset, synth, paths, costs) |
| templates/ | SPICE deck templates, one for each analysis, and the constraint judgements filled into constraint.sp |
| synth/ | sync2.v and sync3.v, mapped by Yosys |
| sta/ | the timed-path netlists and the OpenSTA script |
| corners/ | one file for each corner |
| signoff/ | hd.toml (CI), hd_cells.toml (`make cells`), the locked limits files, pending |
| tests/ | tcltest suites; tests/sim needs ngspice; tests/faults holds the planted faults |
| samples/ | committed Liberty samples, generated by the flow |
| reports/ | short reports, each naming the run that made it |
| doc/ | method notes and the design review table |
