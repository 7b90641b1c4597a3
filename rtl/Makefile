ROOT     := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
BUILD    := $(ROOT)/build/rtl
RTL      := $(sort $(wildcard $(ROOT)/rtl/*.sv))
TESTS    := $(ROOT)/tests/rtl
CASES    := $(ROOT)/tests/cases/logic
BENCHES  := bridgekey_ctrl_tb bridgekey_reset_tb

IVERILOG := iverilog -g2012 -Wall
VVP      := vvp -n
YOSYS    := yosys

.PHONY: all cosim test figures synth clean

all: cosim

# COSIMULATION IMAGE
cosim: $(BUILD)/bridgekey_col.vvp $(BUILD)/bridgekey_col_wait.vvp

$(BUILD)/bridgekey_col.vvp: $(RTL) | $(BUILD)
	$(IVERILOG) -s bridgekey_col -o $@ $(RTL)

$(BUILD)/bridgekey_col_wait.vvp: $(RTL) | $(BUILD)
	$(IVERILOG) -s bridgekey_col_wait -o $@ $(RTL)

# TESTBENCHES
$(BUILD)/%.vvp: $(TESTS)/%.sv $(RTL) | $(BUILD)
	$(IVERILOG) -s $* -o $@ $< $(RTL)

# Every bench runs on each call and must close with "N passed, 0 failed".
test: $(BENCHES:%=$(BUILD)/%.vvp)
	@cd $(BUILD) && for bench in $(BENCHES); do \
	  $(VVP) $$bench.vvp +cases=$(CASES) | tee $$bench.log; \
	  grep -Eq '^[0-9]+ passed, 0 failed$$' $$bench.log || exit 1; \
	done

# The same runs for signoff, which reads the failures from the printed figures. Only a bench that
# stops before its summary line fails this target, since a non-zero exit would void the figures.
figures: $(BENCHES:%=$(BUILD)/%.vvp)
	@cd $(BUILD) && for bench in $(BENCHES); do \
	  $(VVP) $$bench.vvp +cases=$(CASES) | tee $$bench.log; \
	  grep -Eq '^[0-9]+ passed, [0-9]+ failed$$' $$bench.log || exit 1; \
	done

# SYNTHESIS CHECK
# Any latch left after synthesis fails the target.
synth: $(BUILD)/bridgekey_ctrl.synth.log

$(BUILD)/bridgekey_ctrl.synth.log: $(ROOT)/rtl/bridgekey_ctrl.sv | $(BUILD)
	$(YOSYS) -l $@.tmp -p "read_slang $<; synth -top bridgekey_ctrl; \
	  select -assert-none t:\$$dlatch t:\$$_DLATCH_*; stat" > /dev/null && mv $@.tmp $@

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
