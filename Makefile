# sweep-keep: every target is a Tcl script in scripts/.
#   make netlist              xschem leaves and the drawn core's netlist into build/netlist
#   make rtl                  the chip bench's co-simulated logic into build/rtl
#   make sim BENCH=chip CORNER=tt   one bench at one corner (signoff sim)
#   make leak                 one cell's retention current at ff_hot, stacked against a true 8T (not signoff)
#   make check                signoff run, whole, on every configuration in signoff/
#   make test                 the measurement code's tests, then make check (as CI)
BENCH  ?= chip
CORNER ?= tt

.PHONY: all netlist rtl sim leak check test clean
all: netlist rtl

netlist:
	tclsh scripts/netlist.tcl

rtl:
	tclsh scripts/rtl.tcl

sim: netlist rtl
	tclsh scripts/sim.tcl $(BENCH) $(CORNER)

leak: netlist
	tclsh scripts/leak.tcl

check: netlist rtl
	tclsh scripts/check.tcl

test: netlist rtl
	tclsh scripts/test.tcl

clean:
	rm -rf build
