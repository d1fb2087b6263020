# zinshm

CONFIG = signoff/zinshm.toml
PYTHON ?= python3

.PHONY: mix test unit signoff pending layout layout-png

KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

# core layout and its picture
layout:
	mkdir -p build/gds
	$(KLAYOUT) -r layout/zinshm.py

layout-png: layout
	$(KLAYOUT) -r layout/plot.py

# conversion gain at typical, on transistors
mix:
	signoff sim $(CONFIG) mix --corner tt

# everything that CI runs
test: unit signoff pending

unit:
	$(PYTHON) -m unittest discover -s tests -v

signoff:
	signoff run $(CONFIG)

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending
