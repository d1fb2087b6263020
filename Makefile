# zinshm

CONFIG = signoff/zinshm.toml
CONFIGS = signoff/zinshm_core.toml signoff/zinshm.toml
PYTHON ?= python3

.PHONY: mix test unit signoff pending layout netlist plots crossings \
	sweeps lo-sweep if-sweep rf-sweep compression-sweep

KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

# core layout
# The kit's PCell library writes and deletes fixed file names in the temporary folder, so each
# build gets its own, or builds that run at once (the planted faults) break each other.
layout:
	mkdir -p build/gds
	@scratch=$$(mktemp -d); TMPDIR=$$scratch $(KLAYOUT) -r layout/zinshm.py; status=$$?; rm -rf $$scratch; exit $$status

# netlist that signoff simulates: the core drawn, extracted by signoff and its MOS fingers merged
# Every circuit fault builds with this target too, so that the fault reaches the merged netlist.
netlist: layout
	rm -f build/extracted/zinshm.spice build/merged/zinshm.spice
	signoff extract layout/extract.toml zinshm
	tclsh layout/merge.tcl build/extracted/zinshm.spice build/gds/zinshm.gds build/merged/zinshm.spice

# datasheet plots from results/ and the layout picture, outside CI
plots: layout
	$(PYTHON) doc/plots.py

# conversion gain at typical, on the extracted core
mix: netlist
	signoff sim $(CONFIG) mix --corner tt

# everything that CI runs
test: unit signoff pending

unit:
	$(PYTHON) -m unittest discover -s tests -v

# run every configuration at once, even after one fails, and print each log as it ends
signoff: netlist
	@mkdir -p build; pids=""; \
	for config in $(CONFIGS); do \
		echo "signoff: starting $$config, log in build/$$(basename $$config .toml).log"; \
		signoff run $$config > build/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; set -- $(CONFIGS); \
	for pid in $$pids; do \
		wait $$pid || status=1; cat build/$$(basename $$1 .toml).log; shift; \
	done; \
	exit $$status

# crossing runs, outside CI
crossings: netlist
	tclsh runs/crossings.tcl > build/crossings.md
	@echo "wrote build/crossings.md"

# conversion gain sweeps into results/, outside CI, one after another
# SWEEP_JOBS sets how many ngspice runs each sweep keeps busy (make sweeps SWEEP_JOBS=2).
SWEEP_JOBS ?= 3

sweeps: netlist
	@status=0; for sweep in lo if rf compression; do tclsh runs/sweeps.tcl $$sweep -j $(SWEEP_JOBS) || status=1; done; exit $$status

lo-sweep: netlist
	tclsh runs/sweeps.tcl lo -j $(SWEEP_JOBS)

if-sweep: netlist
	tclsh runs/sweeps.tcl if -j $(SWEEP_JOBS)

rf-sweep: netlist
	tclsh runs/sweeps.tcl rf -j $(SWEEP_JOBS)

compression-sweep: netlist
	tclsh runs/sweeps.tcl compression -j $(SWEEP_JOBS)

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending
