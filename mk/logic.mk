# Search logic in Icarus: the vvp for d_cosim and the logic benches

IVERILOG ?= iverilog
VVP      ?= vvp

LOGIC_RTL   := rtl/vref_sar.sv
LOGIC_TESTS := tests/rtl
LOGIC_BUILD := build/logic
RTL_BUILD   := build/rtl

# Shortest timing the module accepts
LOGIC_SHORT := -Pvref_sar_tb.WAIT_COUNT=2 -Pvref_sar_tb.SEARCH_LEAD=0 -Pvref_sar_tb.SETTLE_COUNT=1

.PHONY: rtl logic-bench

rtl: $(RTL_BUILD)/vref_sar.vvp

$(RTL_BUILD)/vref_sar.vvp: $(LOGIC_RTL)
	@mkdir -p $(@D)
	@$(IVERILOG) -g2012 -s vref_sar -o $@ $(LOGIC_RTL)

$(LOGIC_BUILD)/vref_sar_tb.vvp: $(LOGIC_TESTS)/vref_sar_tb.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	@$(IVERILOG) -g2012 -s vref_sar_tb -o $@ $^

$(LOGIC_BUILD)/vref_sar_short_tb.vvp: $(LOGIC_TESTS)/vref_sar_tb.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	@$(IVERILOG) -g2012 -s vref_sar_tb $(LOGIC_SHORT) -o $@ $^

$(LOGIC_BUILD)/vref_sar_reset_tb.vvp: $(LOGIC_TESTS)/vref_sar_reset_tb.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	@$(IVERILOG) -g2012 -s vref_sar_reset_tb -o $@ $^

# Each bench must finish and print its count exactly once, or the target fails.
# Its own output stays in build/logic/NAME.log, so only the two figures reach
# the terminal.
logic_count = \
	$(VVP) -n $(LOGIC_BUILD)/$(1).vvp > $(LOGIC_BUILD)/$(1).log 2>&1 \
	    || { echo "$(1) did not run, see $(LOGIC_BUILD)/$(1).log" >&2; exit 1; }; \
	[ "$$(grep -c '^$(2) = [0-9][0-9]*$$' $(LOGIC_BUILD)/$(1).log)" = 1 ] \
	    || { echo "$(1) printed no $(2) line, see $(LOGIC_BUILD)/$(1).log" >&2; exit 1; }; \
	$(3)=$$(sed -n 's/^$(2) = //p' $(LOGIC_BUILD)/$(1).log)

logic-bench: $(LOGIC_BUILD)/vref_sar_tb.vvp $(LOGIC_BUILD)/vref_sar_short_tb.vvp $(LOGIC_BUILD)/vref_sar_reset_tb.vvp
	@$(call logic_count,vref_sar_tb,failures,normal); \
	$(call logic_count,vref_sar_short_tb,failures,short); \
	$(call logic_count,vref_sar_reset_tb,unknown_outputs,unknown); \
	echo "failures = $$((normal + short))"; \
	echo "unknown_outputs = $$unknown"
