# zinshm

CONFIG = signoff/zinshm.toml
PYTHON ?= python3

.PHONY: mix test unit signoff pending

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
