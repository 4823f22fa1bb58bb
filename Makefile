# MEDRO build
PDK_ROOT ?= /opt/pdk
CORNER   ?= tt
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETDIR   := build/netlist
LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=$(NETDIR)/%.spice)

.PHONY: all setup netlist generated layout layout-png plots test run crossings sweep logic lint flow retune model records sigma clean
all: netlist generated layout

setup:
	bash scripts/setup.sh

# Regenerate the generated schematics, for comparison with the committed ones
generated: build/generated/medro_sc.sch build/generated/medro_rarray.sch

build/generated/%.sch: xschem/%.tcl
	@mkdir -p build/generated
	tclsh $< $@

netlist: $(NETLISTS)

# xschem leaves the top .subckt commented out, so it is restored here for plain ngspice decks.
# Each leaf is netlisted on its own, and the result must hold its subcircuit and end with .end.
$(NETDIR)/%.spice: xschem/%.sch
	@mkdir -p $(NETDIR) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(NETDIR) -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $(NETDIR)/$*.raw.spice > $@.tmp
	grep -q '^\.subckt $* ' $@.tmp && tail -n 1 $@.tmp | grep -q '^\.end$$' || { echo "bad netlist: $@"; rm -f $@.tmp; exit 1; }
	mv $@.tmp $@ && rm -f $(NETDIR)/$*.raw.spice

# Draw the core's cells, then the non-overlap generator, with Magic's own device
# generators into build/layout/
MAGICRC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS ?= medro_bias medro_ota medro_rarray medro_nonovl
CORE_CELLS  := $(filter-out medro_nonovl,$(LAYOUT_CELLS))
layout:
	@mkdir -p build/layout
	$(if $(CORE_CELLS),LAYOUT_CELLS="$(CORE_CELLS)" magic -dnull -noconsole -rcfile $(MAGICRC) layout/medro_core.tcl < /dev/null)
	$(if $(filter medro_nonovl,$(LAYOUT_CELLS)),magic -dnull -noconsole -rcfile $(MAGICRC) layout/medro_nonovl.tcl < /dev/null)

# Picture of the drawn core for the documents
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout doc/medro_core.png

# Datasheet plots from recorded runs (needs rsvg-convert, from librsvg2-bin)
plots: setup netlist layout
	rm -rf build/plots
	signoff sim signoff/medro.toml ota_pm --corner ff --at vdd=1.98 --out build/plots/ota_pm
	signoff sim signoff/medro.toml startup --corner tt --out build/plots/startup
	tclsh scripts/plots.tcl

test: setup
	PDK_ROOT=$(PDK_ROOT) tclsh tests/all.tcl

run: setup netlist
	signoff sim signoff/medro.toml osc --corner $(CORNER)

# Run each block's shortest bench at the crossings, outside CI
crossings: setup netlist
	tclsh scripts/crossings.tcl

# Locked frequency at every transistor corner with the passives held, outside CI
sweep: setup netlist layout
	tclsh scripts/sweep.tcl

# Trim register: lint, reset test and testbench around the model
logic:
	tclsh benches/logic.tcl

lint:
	verilator --lint-only -Wall -Irtl rtl/medro_trim.sv

# Place and route the trim register with the stock OpenROAD flow
flow:
	tclsh benches/flow.tcl

# Regenerate the retune table from the model and record the frequency with and without it
retune:
	tclsh scripts/retune_table.tcl

# Build the real-number model in Icarus and Verilator and compare them on each corner's parameters
model:
	tclsh model/check.tcl

# Run the model bench at each corner, rewrite model/params, and record the model's long runs
# in doc/records.md and doc/records/, outside CI
records: setup all
	tclsh model/records.tcl

# Frequency mismatch sigma by source at tt, 12 samples each, outside CI (the lock runs take
# more than an hour of one core). The OTA, R_T and R_D act through the level of vx and are
# read by the faster vx_level bench; add ota, rt or rd to SIGMA_SOURCES to lock them too.
SIGMA_SOURCES ?= rh rg cs all
sigma: setup all
	signoff sim benches/sigma.toml vx_gain --corner tt --out build/sigma/gain
	signoff sim benches/sigma.toml vx_level --corner tt --samples 12 -j 2 --out build/sigma/level
	MEDRO_SIGMA_SOURCES="$(SIGMA_SOURCES)" signoff sim benches/sigma.toml sigma --corner tt --samples 12 -j 2 --out build/sigma/lock

clean:
	rm -rf build
