PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all loop-typical test unit-test signoff plots

all: loop-typical

include mk/logic.mk

# typical transistor loop and its lock transient
loop-typical: logic
	$(SIGNOFF) sim signoff/eggwin.toml loop --corner tt
	$(PYTHON) -m model.plot_lock build/signoff/eggwin.sim.loop doc/plots/lock_transient.png

unit-test: logic
	$(PYTHON) -m pytest tests -q

test: unit-test logic-test signoff

signoff: logic
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# tuning points of the last typical loop run (generated PNG, committed with its generator)
plots:
	$(PYTHON) -m model.plot_tuning build/signoff/eggwin.sim.loop/spec/loop/tt/parameters.json doc/plots/ring_tuning.png
