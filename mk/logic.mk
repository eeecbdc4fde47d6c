LOGIC_BUILD := build/logic
LOGIC_RTL   := $(wildcard rtl/*.sv)
LOGIC_WRAP  := benches/loop_logic.sv

# co-simulation model and its preset, both settable from the command line:
# make logic LOGIC_SO=$SIGNOFF_DIR/loop_logic.so LOGIC_PRESET="-GBAND=2 -GCODE=1699 -GSD_STATE=7"
LOGIC_SO     ?= $(LOGIC_BUILD)/loop_logic.so
LOGIC_PRESET ?= -GBAND=1 -GCODE=2048 -GSD_STATE=0 -GGAIN=2
LOGIC_WORK   := $(dir $(LOGIC_SO))cosim

# instance in a deck (signoff replaces $ROOT with the project root), out then probe:
# alogic [dref dsd dearly dpreset] [db1 db0 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dinj ds1 ds0 dhold dsel1 dsel0 dt2 dt1 dt0
# + dref_run dsd_run dtotal14 ... dtotal0] logic
# .model logic d_cosim simulation="$ROOT/build/logic/loop_logic.so" delay=40p

# keep whatever default goal the including makefile has
logic_saved_goal := $(.DEFAULT_GOAL)

.PHONY: logic logic-lint logic-test logic-force

logic: $(LOGIC_SO)

logic-lint:
	verilator --lint-only -Wall -Wno-UNUSEDSIGNAL --top-module clkmul_ctrl $(LOGIC_RTL)
	verilator --lint-only -Wall -Wno-UNUSEDSIGNAL --top-module loop_logic $(LOGIC_WRAP) $(LOGIC_RTL)

# self-checking testbench
$(LOGIC_BUILD)/test/logic_tb: tests/logic/logic_tb.sv $(LOGIC_WRAP) $(LOGIC_RTL)
	rm -rf $(LOGIC_BUILD)/test
	mkdir -p $(LOGIC_BUILD)/test
	verilator --binary --timing --x-initial-edge -Wno-fatal --top-module logic_tb \
	  -Mdir $(LOGIC_BUILD)/test -o logic_tb $^ > /dev/null

logic-test: $(LOGIC_BUILD)/test/logic_tb
	@$< +verilator+quiet | grep -v '^- ' > $(LOGIC_BUILD)/test.log; cat $(LOGIC_BUILD)/test.log; \
	  tail -n 1 $(LOGIC_BUILD)/test.log | grep -q '^[0-9]* passed, 0 failed$$'

# co-simulation model for d_cosim
# vlnggen names its output after the first .v file it is given, so the
# wrapper is linked in under that extension. --x-initial-edge lets the
# preset input reset the model at its first evaluation.
$(dir $(LOGIC_SO))preset: logic-force
	@mkdir -p $(dir $@)
	@echo '$(LOGIC_PRESET)' | cmp -s - $@ || echo '$(LOGIC_PRESET)' > $@

$(LOGIC_SO): $(LOGIC_WRAP) $(LOGIC_RTL) $(dir $(LOGIC_SO))preset
	rm -rf $(LOGIC_WORK)
	mkdir -p $(LOGIC_WORK)
	ln -s $(abspath $(LOGIC_WRAP)) $(LOGIC_WORK)/loop_logic.v
	cd $(LOGIC_WORK) && ngspice vlnggen -- --x-initial-edge --top-module loop_logic \
	  $(LOGIC_PRESET) loop_logic.v $(abspath $(LOGIC_RTL)) > vlnggen.log 2>&1
	@grep VL_DATA $(LOGIC_WORK)/loop_logic_obj_dir/outputs.h | cut -d, -f2 | paste -sd' ' | grep -qx 'out probe' \
	  || { echo "vlnggen put probe before out, so the decks' output lists do not match"; exit 1; }
	cp $(LOGIC_WORK)/loop_logic.so $@

# closed-loop bench around the behavioural core, and the reset test
# The core model checks itself first, since a wrong model makes every figure
# of the bench meaningless. Only a run that reaches its end prints figures.
LOGIC_CORE  := model/core_model.sv tests/logic/reference_source.sv tests/logic/loss_timer.sv
LOGIC_BENCH := $(LOGIC_BUILD)/bench
LOGIC_VERILATE := verilator --binary --timing -j 1 -Wno-fatal

.PHONY: logic-bench

$(LOGIC_BENCH)/model/core_model_test: tests/logic/core_model_test.sv $(LOGIC_CORE)
	@rm -rf $(dir $@)
	@mkdir -p $(dir $@)
	@$(LOGIC_VERILATE) --top-module core_model_test -Mdir $(dir $@) -o core_model_test $^ > $(dir $@)build.log 2>&1 \
	  || { tail -n 30 $(dir $@)build.log; exit 1; }

$(LOGIC_BENCH)/loop/logic_bench: tests/logic/logic_bench.sv $(LOGIC_CORE) $(LOGIC_RTL)
	@rm -rf $(dir $@)
	@mkdir -p $(dir $@)
	@$(LOGIC_VERILATE) --top-module logic_bench -Mdir $(dir $@) -o logic_bench $^ > $(dir $@)build.log 2>&1 \
	  || { tail -n 30 $(dir $@)build.log; exit 1; }

$(LOGIC_BENCH)/reset/reset_test: tests/logic/reset_test.sv $(LOGIC_RTL)
	@mkdir -p $(dir $@)
	@iverilog -g2012 -s reset_test -o $@ $^

logic-bench: $(LOGIC_BENCH)/model/core_model_test $(LOGIC_BENCH)/loop/logic_bench $(LOGIC_BENCH)/reset/reset_test
	@$(LOGIC_BENCH)/model/core_model_test +verilator+quiet > $(LOGIC_BENCH)/model.log 2>&1 \
	  || { cat $(LOGIC_BENCH)/model.log; echo "core model test failed"; exit 1; }
	@$(LOGIC_BENCH)/loop/logic_bench +verilator+quiet > $(LOGIC_BENCH)/loop.log 2>&1 \
	  || { cat $(LOGIC_BENCH)/loop.log; echo "logic bench did not run to its end"; exit 1; }
	@grep -q '^failures = [0-9]*$$' $(LOGIC_BENCH)/loop.log \
	  || { cat $(LOGIC_BENCH)/loop.log; echo "logic bench did not run to its end"; exit 1; }
	@vvp -n $(LOGIC_BENCH)/reset/reset_test > $(LOGIC_BENCH)/reset.log 2>&1 \
	  || { cat $(LOGIC_BENCH)/reset.log; echo "reset test did not run"; exit 1; }
	@grep -q '^unknown_outputs = [0-9]*$$' $(LOGIC_BENCH)/reset.log \
	  || { cat $(LOGIC_BENCH)/reset.log; echo "reset test did not run to its end"; exit 1; }
	@grep -hv -e ' = ' -e '^- ' $(LOGIC_BENCH)/loop.log $(LOGIC_BENCH)/reset.log
	@grep -h '^[a-z_]* = [-0-9.]*$$' $(LOGIC_BENCH)/loop.log $(LOGIC_BENCH)/reset.log

.DEFAULT_GOAL := $(logic_saved_goal)
