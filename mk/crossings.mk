CROSSINGS       := build/crossings
CROSSING_JOBS   := 3
CROSSING_INPUTS := $(wildcard benches/*.sp spice/*.sp) signoff/eggwin.toml signoff/eggwin.limits.toml mk/crossings.toml
CROSSING_CONFIG := $(CROSSINGS)/eggwin.crossings.toml

# keep whatever default goal the including makefile has
crossings_saved_goal := $(.DEFAULT_GOAL)

.PHONY: crossings crossing-runs

# crossings of the specification's ranges that no corner holds, and the temperatures at which
# the model bench does not measure the injector
CROSSING_CASES := typical_cold typical_hot slow_cold fast_hot fast_hot_low slow_fast_passives fast_slow_passives

crossing_typical_cold       := --corner tt --at temp=-40
crossing_typical_hot        := --corner tt --at temp=125
crossing_slow_cold          := --corner ss --at temp=-40
crossing_fast_hot           := --corner ff --at temp=125
crossing_fast_hot_low       := --corner ff --at temp=125 --at vdd=0.665
crossing_slow_fast_passives := --config $(CROSSING_CONFIG) --corner ss_fast_passives --at temp=125
crossing_fast_slow_passives := --config $(CROSSING_CONFIG) --corner ff_slow_passives --at temp=-40

# signoff takes res_scale from --at only for a deck that names it itself, and most decks
# leave it to the cells, so the passive crossings are corners of their own: the slow and
# fast corners with the other corner's resistors and capacitors, at their own supply and
# only at their own temperature
$(CROSSING_CONFIG): signoff/eggwin.limits.toml mk/crossings.toml
	@mkdir -p $(@D)
	@printf '%s\n' 'include = ["signoff/eggwin.toml", "mk/crossings.toml"]' '' \
	  '[[corner]]' 'name = "ss_fast_passives"' 'process = "ss"' 'vdd = 0.665' 'temp = 125' \
	  'params = { res_scale = 0.8, cap_scale = 0.9, wire_scale = 1.0 }' '' \
	  '[[corner]]' 'name = "ff_slow_passives"' 'process = "ff"' 'vdd = 0.735' 'temp = -40' \
	  'params = { res_scale = 1.2, cap_scale = 1.1, wire_scale = 1.0 }' > $@
	$(SIGNOFF) validate $@

# the fewest short benches that exercise every block: divider (tspc_div2), mux (level shifter,
# mode mux, output buffer, combiner slice), ring (ring stage, tap buffer, bias, ladder,
# regulator) and detector (reference receiver, detector, sample flop), and the injector
# bench wherever the model bench's injector rows do not reach
# The supply bench also runs slow and cold for the regulator's loop gain. The combiner,
# ring_hold and detector_path decks reach no other block, and the loop and model benches take
# hours.
crossing_benches_typical_cold       := injector
crossing_benches_typical_hot        := injector
crossing_benches_slow_cold          := injector detector ring mux divider supply
crossing_benches_fast_hot           := injector
crossing_benches_fast_hot_low       := injector detector ring mux divider
crossing_benches_slow_fast_passives := detector ring mux divider
crossing_benches_fast_slow_passives := detector ring mux divider

# longest benches first, so the last runs end close together
CROSSING_ORDER := injector detector ring mux divider supply
CROSSING_RUNS  := $(foreach bench,$(CROSSING_ORDER),$(foreach case,$(CROSSING_CASES),\
                    $(if $(filter $(bench),$(crossing_benches_$(case))),$(CROSSINGS)/$(case)/$(bench))))

crossings:
	$(MAKE) --no-print-directory -j$(CROSSING_JOBS) crossing-runs
	$(PYTHON) -m model.crossings table $(CROSSING_RUNS) --limits signoff/eggwin.limits.toml --limits signoff/eggwin.toml \
	  --limits mk/crossings.toml --out $(CROSSINGS)/summary.md

crossing-runs: $(addsuffix /run.json,$(CROSSING_RUNS))

# a run that fails still leaves its record, so the summary lists it
$(CROSSINGS)/%/run.json: $(CROSSING_INPUTS) | $(CROSSING_CONFIG)
	$(PYTHON) -m model.crossings run $(@D) --signoff "$(SIGNOFF)" \
	  --case $(word 1,$(subst /, ,$*)) --bench $(word 2,$(subst /, ,$*)) $(crossing_$(word 1,$(subst /, ,$*))) \
	  $(if $(filter injector detector,$(word 2,$(subst /, ,$*))),--config $(CROSSING_CONFIG))

# the detector bench at each corner and both temperatures, for its trim step and range
DETECTOR_CORNERS := tt ss ff

.PHONY: detector-bench
detector-bench: | $(CROSSING_CONFIG)
	for corner in $(DETECTOR_CORNERS); do \
	  $(SIGNOFF) sim $(CROSSING_CONFIG) detector --corner $$corner --out build/detector/$$corner || exit 1; \
	done

.DEFAULT_GOAL := $(crossings_saved_goal)
