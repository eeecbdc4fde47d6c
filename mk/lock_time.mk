LOCK_TIME_BUILD   := build/lock_time
LOCK_TIME_SOURCES := model/lock_time_bench.sv model/core_model.sv $(wildcard rtl/*.sv)

# keep whatever default goal the including makefile has
lock_time_saved_goal := $(.DEFAULT_GOAL)

.PHONY: lock-time-bench

# one build serves every corner: the model bench writes the core's settings
# for each run and names them on the command line
lock-time-bench: $(LOCK_TIME_BUILD)/lock_time_bench

$(LOCK_TIME_BUILD)/lock_time_bench: $(LOCK_TIME_SOURCES)
	@rm -rf $(dir $@)
	@mkdir -p $(dir $@)
	@verilator --binary --timing -j 1 -Wno-fatal --top-module lock_time_bench -Mdir $(dir $@) -o lock_time_bench \
	  $^ > $(LOCK_TIME_BUILD).log 2>&1 || { tail -n 30 $(LOCK_TIME_BUILD).log; exit 1; }

# the same bench with a line a reference edge, for the lock transient plot
LOCK_TRACE_BUILD := build/lock_trace

.PHONY: lock-trace-bench

lock-trace-bench: $(LOCK_TRACE_BUILD)/lock_trace

$(LOCK_TRACE_BUILD)/lock_trace: model/lock_trace.sv $(LOCK_TIME_SOURCES)
	@rm -rf $(dir $@)
	@mkdir -p $(dir $@)
	@verilator --binary --timing -j 1 -Wno-fatal --top-module lock_trace -Mdir $(dir $@) -o lock_trace \
	  $^ > $(LOCK_TRACE_BUILD).log 2>&1 || { tail -n 30 $(LOCK_TRACE_BUILD).log; exit 1; }

.DEFAULT_GOAL := $(lock_time_saved_goal)
