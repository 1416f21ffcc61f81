# isotau flow. `make lib` builds the CI sample; CORNER and CELLS select others.

CORNER ?= tt_025C_1v80
CELLS ?= dfxtp_1
PREFIX := sky130_fd_sc_hd__
FULL := $(addprefix $(PREFIX),$(CELLS))
B := build
ISOTAU := tclsh bin/isotau
CONFIG := signoff/hd.toml
LIBRARY := $(B)/lib/$(CORNER)/isotau_hd_$(CORNER).lib
REFERENCE := $(B)/signoff/hd/models/reference.$(CORNER).csv

PACKAGES := $(wildcard lib/*.tcl lib/measure/*.tcl) $(wildcard templates/*.sp)

.PHONY: netlist extract discover sensitise lib merge check test test-sim gate sample summary clean
.DELETE_ON_ERROR:
.SECONDARY:

# NETLISTS
netlist: $(FULL:%=$(B)/netlists/%.spice)
$(B)/netlists/%.spice: lib/spice.tcl
	$(ISOTAU) netlist $*

extract: $(FULL:%=$(B)/extracted/%.spice)
$(B)/extracted/%.spice: $(CONFIG)
	signoff extract $(CONFIG) $* --to $(B)/extracted

# ARCS
discover: $(FULL:%=$(B)/arcs/%.arcs)
$(B)/arcs/%.arcs: $(B)/netlists/%.spice lib/spice.tcl lib/graph.tcl lib/discover.tcl
	$(ISOTAU) discover $*

sensitise: $(FULL:%=$(B)/runs/$(CORNER)/%/sensitise/report.txt)
$(B)/runs/$(CORNER)/%/sensitise/report.txt: $(B)/arcs/%.arcs $(B)/extracted/%.spice $(PACKAGES) corners/$(CORNER).tcl
	$(ISOTAU) sensitise $* $(CORNER)

# CHARACTERISATION
# The analyses of a cell follow from its arc file.
$(B)/mk/$(CORNER)/%.mk: $(B)/arcs/%.arcs bin/isotau
	@mkdir -p $(dir $@)
	$(ISOTAU) makefile $* $(CORNER) > $@

ifneq ($(filter lib merge check sample gate $(B)/%,$(or $(MAKECMDGOALS),lib)),)
-include $(FULL:%=$(B)/mk/$(CORNER)/%.mk)
endif

$(B)/runs/$(CORNER)/%/result.tcl: $(PACKAGES) corners/$(CORNER).tcl
	$(ISOTAU) characterise $(word 1,$(subst /, ,$*)) $(CORNER) $(word 2,$(subst /, ,$*))

$(B)/cells/$(CORNER)/%.lib: $(B)/arcs/%.arcs lib/liberty.tcl lib/measure/assemble.tcl
	$(ISOTAU) liberty $* $(CORNER)

# LIBRARY
lib: merge
merge: $(LIBRARY)
$(LIBRARY): $(FULL:%=$(B)/cells/$(CORNER)/%.lib)
	$(ISOTAU) merge $(CORNER) $^

sample: $(LIBRARY)
	cp $(B)/cells/$(CORNER)/$(PREFIX)dfxtp_1.lib samples/$(PREFIX)dfxtp_1__$(CORNER).lib

# CHECKS
test:
	tclsh tests/all.tcl

test-sim:
	tclsh tests/all.tcl tests/sim

gate:
	$(ISOTAU) gate $(REFERENCE) 10

# signoff judges the library; the clock-to-Q gate reads its reference CSV.
check: lib test-sim
	status=0; signoff run $(CONFIG) || status=1; \
	$(ISOTAU) gate $(REFERENCE) 10 || status=1; \
	exit $$status

# Summary of the last signoff run, for reports/; names the commit it ran on.
summary:
	$(ISOTAU) summary $(B)/signoff/hd/report.json $(REFERENCE) \
	    "commit $$(git rev-parse --short HEAD), make check on $$(nproc) cores" reports/signoff_hd.md

clean:
	rm -rf $(B)
