# Logic bench on Icarus and Verilator, then the summary that the logic row reads
PYTHON ?= python3
LOGIC_BUILD := build/logic

.PHONY: logic-bench

# bash's times gives the CPU of both simulator runs and everything under them, for cpu_min
logic-bench:
	@mkdir -p $(LOGIC_BUILD)
	@rm -f $(LOGIC_BUILD)/icarus/results.xml $(LOGIC_BUILD)/verilator/results.xml $(LOGIC_BUILD)/icarus/reset_unknowns.txt \
	  $(LOGIC_BUILD)/times.txt
	@bash -c '$(MAKE) -s -C tests/logic SIM=icarus > $(LOGIC_BUILD)-icarus.log 2>&1; \
	  $(MAKE) -s -C tests/logic SIM=verilator > $(LOGIC_BUILD)-verilator.log 2>&1; \
	  times > $(LOGIC_BUILD)/times.txt'
	@$(PYTHON) tests/logic/summary.py $(LOGIC_BUILD) tests/logic/logic_bench.py
