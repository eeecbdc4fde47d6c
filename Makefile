PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all model-typical loop loop-states loop-offset loop-tight test unit-test signoff plots

all: model-typical

include mk/logic.mk
include mk/lock_time.mk
include mk/crossings.mk

MODEL_SIM := build/signoff/eggwin.sim.model
LOOP_SIM  := build/signoff/eggwin.sim.loop

# typical model bench: block runs on transistors, then lock from reset of clkmul_ctrl in
# Verilator, drawn again with a trace from the slowest case
# signoff sim exits non-zero while any row of the bench is open (jitter has no run yet), so
# its status is left aside and the plots fail on a run that left no record; the old folder
# goes first so a run that dies early can't leave stale waves to draw
model-typical: lock-time-bench lock-trace-bench
	rm -rf $(MODEL_SIM)
	-$(SIGNOFF) sim signoff/eggwin.toml model --corner tt
	$(PYTHON) -m model.plot_lock --model $(MODEL_SIM) doc/plots/lock_transient.png
	$(PYTHON) -m model.plot_tuning $(MODEL_SIM)/spec/model/tt/parameters.json doc/plots/ring_tuning.png \
	  --title "ring tuning, tt, model bench block runs (schematic)"

# typical transistor loop and its transient
loop: logic
	rm -rf $(LOOP_SIM)
	-$(SIGNOFF) sim signoff/eggwin.toml loop --corner tt
	$(PYTHON) -m model.plot_lock build/signoff/eggwin.sim.loop doc/plots/loop_transient.png

# reruns of the typical loop bench's transistor part from the preset it left (about an
# hour of CPU each): both divider states, the preset 0.1 % fast, and a tighter step
# control held to the bench's phase errors within 0.5 ps
LOOP_RUN   := $(LOOP_SIM)/spec/loop/tt
LOOP_AGAIN := build/loop/tt
RERUN      := SPICE_USERINIT_DIR=$(abspath $(LOOP_SIM))/spice $(PYTHON) model/benches.py rerun $(LOOP_RUN) $(LOOP_AGAIN)

loop-states:
	$(RERUN) --divider-states 0 1

loop-offset:
	$(RERUN) --preset-offset-pct 0.1

loop-tight:
	$(RERUN) --chgtol 1e-18 --compare

unit-test: logic lock-time-bench
	$(PYTHON) -m pytest tests -q

test: unit-test logic-test signoff

signoff: logic lock-time-bench
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# tuning points of the last typical model run (generated PNG, committed with its generator)
plots:
	$(PYTHON) -m model.plot_tuning $(MODEL_SIM)/spec/model/tt/parameters.json doc/plots/ring_tuning.png \
	  --title "ring tuning, tt, model bench block runs (schematic)"
