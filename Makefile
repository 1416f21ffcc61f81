# isotau flow. `make lib` builds the CI sample; CORNER and CELLS select others.

CORNER ?= tt_025C_1v80
CELLS ?= dfxtp_1 dlxtn_1
# discovered and sensitised in CI beside the characterised cells
SENSITISED ?= dfxtp_1 dfrtp_4 edfxtp_1 sdfbbp_1
PREFIX := sky130_fd_sc_hd__
FULL := $(addprefix $(PREFIX),$(CELLS))
B := build
ISOTAU := tclsh bin/isotau
# On SIGTERM make signals only the shell of a running recipe, and a command
# that the shell started would live on. Every isotau, make and signoff command
# that make runs through a shell is therefore tied to that shell: it gets
# SIGTERM when the shell dies, and exits at once if the shell died before the
# signal was armed.
GUARD = setpriv --pdeathsig TERM -- sh -c '[ "$$PPID" = "$$1" ] || exit 125; shift; exec "$$@"' sh $$$$
CONFIG := signoff/hd.toml
LIBRARY := $(B)/lib/$(CORNER)/isotau_hd_$(CORNER).lib
REFERENCE := $(B)/signoff/hd/models/reference.$(CORNER).csv

META := $(B)/meta/$(CORNER)
REPORTS := $(B)/reports
# A run's commit, for generated files; a tree with changes says so
RUN := commit $(shell git rev-parse --short HEAD 2>/dev/null)$(shell git diff --quiet HEAD -- 2>/dev/null || echo " with local changes")

# Fitting and reports do not change what a deck measures
PACKAGES := $(filter-out lib/fit.tcl lib/mtbf.tcl lib/report.tcl lib/synth.tcl lib/arcset.tcl lib/paths.tcl lib/inputs.tcl lib/runlock.tcl,$(wildcard lib/*.tcl lib/measure/*.tcl)) \
    $(wildcard templates/*.sp templates/*.inc)

.PHONY: netlist extract discover sensitise sensitise-all lib merge meta check-meta mtbf mtbf-report arcset arcset-report map paths \
    check cells test test-sim gate sample summary bench clean
.DELETE_ON_ERROR:
# A deleted intermediate file is made again, and none is deleted after a build.
.NOTINTERMEDIATE:

# INPUTS
# Corner, kit and cells are checked, and each cell's netlist is read by
# discovery's reader, before any rule runs. The check also keeps three stamps:
# kit.txt, the kit netlist's path and checksum; models.txt, the path and
# checksum of every file of the tt section; and request.txt, the cell set asked
# for. The merge writes cells.txt with the library, so the library of the last
# good run stays until a new one replaces it.
KIT_STAMP := $(B)/netlists/kit.txt
MODEL_STAMP := $(B)/arcs/models.txt
CELL_SET := $(B)/lib/$(CORNER)/cells.txt
CELL_REQUEST := $(B)/lib/$(CORNER)/request.txt
ifneq ($(filter-out test clean summary bench,$(or $(MAKECMDGOALS),lib)),)
# An empty CORNER would drop out of the check's arguments.
ifeq ($(strip $(CORNER)),)
$(error CORNER is empty; name one corner of corners/, such as CORNER=tt_025C_1v80)
endif
ifneq ($(words $(CORNER)),1)
$(error CORNER names more than one corner ($(CORNER)); name one corner of corners/)
endif
INPUT_REPORT := $(shell $(ISOTAU) inputs $(B) $(CORNER) $(FULL) 2>&1)
ifneq ($(.SHELLSTATUS),0)
$(error $(INPUT_REPORT))
endif
ifneq ($(INPUT_REPORT),)
$(info $(INPUT_REPORT))
endif
endif

# NETLISTS
netlist: $(FULL:%=$(B)/netlists/%.spice)
$(B)/netlists/%.spice: lib/spice.tcl $(KIT_STAMP)
	$(ISOTAU) netlist $*

extract: $(FULL:%=$(B)/extracted/%.spice)
$(B)/extracted/%.spice: $(CONFIG) $(KIT_STAMP)
	signoff extract $(CONFIG) $* --to $(B)/extracted

# ARCS
discover: $(FULL:%=$(B)/arcs/%.arcs)
# Devices are typed by the model cards of the tt section, whose files the
# model stamp follows.
$(B)/arcs/%.arcs: $(B)/netlists/%.spice lib/spice.tcl lib/graph.tcl lib/discover.tcl lib/deck.tcl $(MODEL_STAMP)
	$(ISOTAU) discover $*

sensitise: $(FULL:%=$(B)/runs/$(CORNER)/%/sensitise/report.txt)
$(B)/runs/$(CORNER)/%/sensitise/report.txt: $(B)/arcs/%.arcs $(B)/extracted/%.spice $(PACKAGES) corners/$(CORNER).tcl
	$(ISOTAU) sensitise $* $(CORNER)

sensitise-all: $(addprefix $(B)/runs/$(CORNER)/$(PREFIX),$(addsuffix /sensitise/report.txt,$(SENSITISED)))

# CHARACTERISATION
# The analyses of a cell follow from its arc file.
$(B)/mk/$(CORNER)/%.mk: $(B)/arcs/%.arcs bin/isotau lib/measure/meta.tcl
	@mkdir -p $(dir $@)
	$(GUARD) $(ISOTAU) makefile $* $(CORNER) > $@

# A failure while these are made must stop make. With -include, GNU make drops
# it and later reports "No rule to make target" for the arc file.
ifneq ($(filter lib merge meta check-meta mtbf mtbf-report map paths check sample gate $(B)/%,$(or $(MAKECMDGOALS),lib)),)
include $(FULL:%=$(B)/mk/$(CORNER)/%.mk)
endif

$(B)/runs/$(CORNER)/%/result.tcl: $(PACKAGES) bin/isotau corners/$(CORNER).tcl
	$(ISOTAU) characterise $(word 1,$(subst /, ,$*)) $(CORNER) $(word 2,$(subst /, ,$*))

$(B)/cells/$(CORNER)/%.lib: $(B)/arcs/%.arcs lib/liberty.tcl lib/measure/assemble.tcl
	$(ISOTAU) liberty $* $(CORNER)

# METASTABILITY
# The fit reads the sweeps that the cell's makefile names.
meta: $(FULL:%=$(META)/%.meta)
$(META)/%.meta: lib/fit.tcl bin/isotau
	$(ISOTAU) fit $* $(CORNER)

# Unseen points against tau and Tw read back from the written library
check-meta: $(LIBRARY)
	$(ISOTAU) check-meta $(CORNER) $(FULL)

# Window counts, MTBF report and picture in build/reports
# Flip-flops only; each cell's makefile adds its report to MTBF_REPORTS.
mtbf: $(MTBF_REPORTS)
$(REPORTS)/mtbf_%_$(CORNER).md: $(LIBRARY) lib/mtbf.tcl lib/fit.tcl lib/report.tcl bin/isotau
	$(GUARD) $(ISOTAU) mtbf $* $(CORNER) "$(RUN), make mtbf on $$(nproc) cores" $(REPORTS)

# The committed copies in reports/ name the commit whose flow wrote them.
mtbf-report: mtbf
	for report in $(MTBF_REPORTS); do \
	    cell=$$(basename $$report _$(CORNER).md); cell=$${cell#mtbf_}; \
	    cp $$report $(REPORTS)/meta_$${cell}_$(CORNER).png reports/; \
	done

# ARC SETS
# Discovery on every sequential cell of the kit against the shipped Liberty,
# into build/reports/arcset.txt and arcset.md. Phony, so that a failed pending
# check keeps the reports. arcset-report copies the summary into reports/.
arcset:
	$(GUARD) $(ISOTAU) arcset "$(RUN), make arcset"

arcset-report: arcset
	cp $(REPORTS)/arcset.md reports/arcset.md

# MAPPING
# sync2.v and sync3.v onto the written library; phony, so that a failing run
# keeps build/reports/mapping.txt
map: $(LIBRARY)
	$(ISOTAU) map $(CORNER)

# TIMED PATHS
# OpenSTA on the written library against ngspice on the extracted cells;
# phony, so that a miss keeps build/reports/paths.txt
paths: $(LIBRARY) $(B)/extracted/$(PREFIX)dfxtp_1.spice $(B)/extracted/$(PREFIX)dlxtn_1.spice
	$(ISOTAU) paths $(CORNER)

# LIBRARY
# The merge replaces the library and cells.txt together, so neither is
# deleted on an error or interrupt. A request dropped by the merge of another
# set is made again here, which merges this set again.
lib: merge
merge: $(LIBRARY) $(CELL_SET)
$(LIBRARY): $(FULL:%=$(B)/cells/$(CORNER)/%.lib) $(CELL_REQUEST)
	$(ISOTAU) merge $(CORNER) $(filter %.lib,$^)
$(CELL_SET): $(LIBRARY) ;
$(CELL_REQUEST): ;
.PRECIOUS: $(LIBRARY) $(CELL_SET)

# The committed sample names the commit whose flow wrote it.
sample: $(LIBRARY)
	for cell in $(FULL); do \
	    { echo "/* Generated by make sample (bin/isotau liberty) at commit $$(git rev-parse --short HEAD); do not edit. */"; \
	      cat $(B)/cells/$(CORNER)/$$cell.lib; } > samples/$${cell}__$(CORNER).lib; \
	done

# CHECKS
test:
	tclsh tests/all.tcl

# The simulation tests run on the extracted dfxtp_1 and dlxtn_1; the cache
# test reads the sensitise deck of dfxtp_1 at tt, the history test the
# written dlxtn_1 tables, and the synchronizer test the flow's D-fall
# synchronizer of dfxtp_1.
test-sim: $(B)/extracted/$(PREFIX)dfxtp_1.spice $(B)/extracted/$(PREFIX)dlxtn_1.spice $(B)/arcs/$(PREFIX)dlxtn_1.arcs \
    $(B)/runs/tt_025C_1v80/$(PREFIX)dfxtp_1/sensitise/report.txt $(LIBRARY) $(B)/extracted/$(PREFIX)dfrtp_4.spice \
    $(B)/runs/tt_025C_1v80/$(PREFIX)dfxtp_1/sync_CLK_D_fall/result.tcl
	tclsh tests/all.tcl tests/sim

gate:
	$(ISOTAU) gate $(REFERENCE) 10 $(FULL)

# signoff judges the library; the clock-to-Q gate reads its reference CSV.
check: lib test-sim sensitise-all
	status=0; \
	for cell in $(FULL); do $(GUARD) $(ISOTAU) check-constraints $$cell $(CORNER) || status=1; done; \
	$(GUARD) $(MAKE) check-meta || status=1; \
	$(GUARD) $(MAKE) mtbf || status=1; \
	$(GUARD) $(MAKE) arcset || status=1; \
	$(GUARD) $(MAKE) map || status=1; \
	$(GUARD) $(MAKE) paths || status=1; \
	$(GUARD) signoff run $(CONFIG) || status=1; \
	$(GUARD) $(ISOTAU) gate $(REFERENCE) 10 $(FULL) || status=1; \
	exit $$status

# CELLS BEYOND THE CI SAMPLE
# Every cell characterised at tt goes into one library, which
# signoff/hd_cells.toml judges. make check merges the sample alone into the
# same file, so the two are not run at once in one tree. The verdict, the
# clock-to-Q medians, the side states and the times go to reports/cells_tt.md.
# The core time is the shell's children, read from times in the shell itself.
CELLS_BEYOND := dfrtp_4 edfxtp_1
CHARACTERISED := dfxtp_1 dlxtn_1 $(CELLS_BEYOND)
CELLS_CONFIG := signoff/hd_cells.toml
CELLS_REFERENCE := $(B)/signoff/hd_cells/models/reference.tt_025C_1v80.csv
cells:
	start=$$(date +%s); status=0; \
	$(GUARD) $(MAKE) lib sensitise-all CORNER=tt_025C_1v80 CELLS="$(CHARACTERISED)" || status=1; \
	for cell in $(CELLS_BEYOND); do \
	    $(GUARD) $(ISOTAU) check-constraints $$cell tt_025C_1v80 || status=1; \
	done; \
	$(GUARD) $(MAKE) check-meta mtbf CORNER=tt_025C_1v80 CELLS="$(CHARACTERISED)" || status=1; \
	$(GUARD) signoff run $(CELLS_CONFIG) || status=1; \
	$(GUARD) $(ISOTAU) gate $(CELLS_REFERENCE) 10 $(CHARACTERISED) || status=1; \
	mkdir -p $(B)/tmp; times > $(B)/tmp/cells_times.txt; set -- $$(tail -1 $(B)/tmp/cells_times.txt); \
	$(GUARD) $(ISOTAU) summary $(B)/signoff/hd_cells/report.json $(CELLS_REFERENCE) \
	    "$(RUN), make cells on $$(nproc) cores, wall time $$(( $$(date +%s) - start )) s, core time $$1 user $$2 system" \
	    reports/cells_tt.md tt_025C_1v80 $(CHARACTERISED) || status=1; \
	exit $$status

# Summary of the last signoff run, for reports/; names the commit it ran on.
summary:
	$(GUARD) $(ISOTAU) summary $(B)/signoff/hd/report.json $(REFERENCE) \
	    "commit $$(git rev-parse --short HEAD), make check on $$(nproc) cores" reports/signoff_hd.md

# BENCHMARK
# Cost of dfxtp_1 at tt from an empty cache, in scratch trees under build/bench,
# written to reports/bench.md. BENCH_BEFORE names a commit to measure before
# HEAD. Not run in CI.
BENCH_BEFORE ?= none
bench:
	tclsh bin/bench $(BENCH_BEFORE)

clean:
	rm -rf $(B)
