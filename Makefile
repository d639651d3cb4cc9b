SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TOOLS := ngspice tclsh magic iverilog vvp $(SIGNOFF)
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := dentil_scm dentil_trim dentil_mirror dentil_startup dentil_bank

.PHONY: all test tools table layout layout-png clean

# the drawn cells are simulated from their extraction, so their GDS comes first
all: tools layout
	$(SIGNOFF) sim signoff/dentil.toml function --corner tt_1v80_27C --samples 0

test: tools layout
	tclsh tests/all.tcl
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

tools:
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@test -d "$(PDK_ROOT)/sky130A/libs.tech/combined" || { echo "missing PDK: set PDK_ROOT to the folder holding sky130A" >&2; exit 1; }

# each script writes its cell as GDS into the folder it runs in
layout: $(LAYOUTS:%=build/layout/%.gds) build/layout/dentil.gds

# the top cell reads the leaves' GDS and writes its LEF beside its own
build/layout/dentil.gds: $(LAYOUTS:%=build/layout/%.gds)

# scripts that take their painting helpers from layout/paint.tcl
PAINTED := dentil_mirror dentil_startup dentil_bank dentil
$(PAINTED:%=build/layout/%.gds): layout/paint.tcl

build/layout/%.gds: layout/%.tcl ip/%.spice
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null
	@test -s $@ || { echo "layout/$*.tcl wrote no $@" >&2; exit 1; }

# pictures of the layouts in doc/, from the GDS that make layout writes
PYTHON_EXE ?= python3
layout-png: layout
	$(PYTHON_EXE) doc/layout_png.py

# the model's coefficient sets, from the model bench at tt, ss and ff, one after another
.PHONY: model-params
model-params: tools layout
	SIGNOFF=$(SIGNOFF) tclsh model/make_corners.tcl

# regenerates trim/table.tcl from the whole IP at tt (about 7 minutes), and the model's gains from it
table: tools
	tclsh trim/make_table.tcl
	tclsh model/make_gains.tcl

clean:
	rm -rf build spec

# corners outside CI, recorded in doc/crossings.rst
.PHONY: crossings
crossings: tools
	status=0; for config in signoff/crossings/*.toml; do $(SIGNOFF) run $$config || status=1; done; exit $$status

# datasheet plots in doc/, drawn by doc/plots.tcl from bench runs copied into build/plots/
# every signoff sim empties its own run folder, so each corner's runs are copied out before the next
PLOT_CORNERS := tt_1v80_27C ss_1v62_0C ff_1v98_85C
PLOT_BENCHES := line compliance startup model
.PHONY: plots
plots: tools layout-png
	command -v gnuplot >/dev/null || { apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y gnuplot-nox; }
	rm -rf build/plots
	for bench in $(PLOT_BENCHES); do for corner in $(PLOT_CORNERS); do \
	  $(SIGNOFF) sim signoff/dentil.toml $$bench --corner $$corner --samples 0 || exit 1; \
	  mkdir -p build/plots/$$bench && cp -R build/signoff/dentil.sim.$$bench/spec/$$bench/. build/plots/$$bench/ || exit 1; \
	done; done
	for corner in $(PLOT_CORNERS); do \
	  $(SIGNOFF) sim signoff/dentil.toml codes --corner $$corner --samples 0 --at vdd=1.8 --at temp=27 || exit 1; \
	  mkdir -p build/plots/codes && cp -R build/signoff/dentil.sim.codes/spec/codes/. build/plots/codes/ || exit 1; \
	done
	tclsh doc/plots.tcl build/plots
