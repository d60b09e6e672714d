# sweep-keep: every target is a Tcl script in scripts/.
#   make netlist              xschem leaves and the drawn core's netlist into build/netlist
#   make rtl                  the chip bench's co-simulated logic into build/rtl
#   make rtlbench             the logic's self-checking bench around the model, and its reset test (Icarus)
#   make sim BENCH=chip CORNER=tt   one bench at one corner (signoff sim)
#   make leak                 one cell's retention current at ff_hot, stacked against a true 8T (not signoff)
#   make check                signoff run, whole, on every configuration in signoff/
#   make test                 the measurement code's tests, make rules, then make check (as CI)
#   make layout               the drawn core sk_array by Magic, and its schematic for LVS, into build/layout
#   make drc                  the kit's KLayout decks on the drawn core, one thread
#   make lvs                  the drawn core extracted and matched as signoff does, into build/extracted
#   make rules                the project's own LU.b and wide-line spacing checks on the drawn core
#   make png                  doc/sk_array_layout.png, the drawn core by KLayout
#   make drvsweep             the array's own retention voltage below the drv bench's floor (not CI)
#   make flow                 sk_ctrl through the stock ORFS flow, routed, with its violations and slacks, into build/flow
#   make plots                the datasheet's plots into doc/ from a run folder (RUN, default build/signoff/sweepkeep; DRVSWEEP=build/drvsweep for the drv plot)
BENCH  ?= chip
CORNER ?= tt

.PHONY: all netlist rtl rtlbench sim leak check test clean layout drc lvs rules png drvsweep flow plots
all: netlist rtl

netlist:
	tclsh scripts/netlist.tcl

rtl:
	tclsh scripts/rtl.tcl

rtlbench:
	tclsh scripts/rtl_bench.tcl

sim: netlist rtl
	tclsh scripts/sim.tcl $(BENCH) $(CORNER)

leak: netlist
	tclsh scripts/leak.tcl

check: netlist rtl
	tclsh scripts/check.tcl

test: netlist rtl
	tclsh scripts/test.tcl

layout: netlist
	tclsh scripts/layout.tcl

drc: layout
	tclsh scripts/drc.tcl

lvs: layout
	tclsh scripts/lvs.tcl

rules: layout
	tclsh scripts/rules.tcl

png: layout
	tclsh scripts/png.tcl

drvsweep: netlist layout
	tclsh scripts/drvsweep.tcl

flow:
	tclsh scripts/flow.tcl

plots: RUN ?= build/signoff/sweepkeep
plots:
	tclsh scripts/plots.tcl $(RUN) $(DRVSWEEP)

# signoff/sk_array.toml judges the drawn core
check test: layout

clean:
	rm -rf build
