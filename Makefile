PYTHON ?= python3
CONFIG := signoff/faiplace.toml
BUILD := build

.PHONY: build test loop ring divider relock pump logic signoff crossings short settling narrow clean

# BUILD
# Every tool reads rtl/ from the project root, where the constants include is found (read_slang
# needs -I . for it).
RTL := $(wildcard rtl/*.sv rtl/*.svh)
LATCHES := t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$_DLATCH_* t:$$_DLATCHSR_* t:$$_SR_*
# Flip-flops without an asynchronous reset, as synth maps them
UNRESET := t:$$_DFF_P_ t:$$_DFF_N_ t:$$_DFFE_PP_ t:$$_DFFE_PN_ t:$$_DFFE_NP_ t:$$_DFFE_NN_ \
  t:$$_SDFF_* t:$$_SDFFE_* t:$$_SDFFCE_* t:$$_ALDFF_* t:$$_ALDFFE_*
RELOCK_SYNTH := read_slang -I . --top faiplace_relock rtl/*.sv; synth -top faiplace_relock; check -assert; \
  select -assert-none $(LATCHES); select -assert-none $(UNRESET); stat
LOGIC_SYNTH := read_slang -I . --top faiplace_logic rtl/*.sv; synth -top faiplace_logic; check -assert; \
  select -assert-none $(LATCHES); select -assert-none $(UNRESET); stat

build: $(BUILD)/rtl/faiplace_relock.vvp $(BUILD)/rtl/synth.log $(BUILD)/rtl/faiplace_logic_synth.log

$(BUILD)/rtl/faiplace_relock.vvp: $(RTL)
	mkdir -p $(BUILD)/rtl
	$(PYTHON) benches/cosim/build.py $(BUILD)/rtl

# A latch or a flip-flop without reset fails the build, and so does any problem check finds. The
# log is written aside and moved in place only on success, so a failed run is not taken as built.
$(BUILD)/rtl/synth.log: $(RTL)
	mkdir -p $(BUILD)/rtl
	yosys -q -l $@.part -p '$(RELOCK_SYNTH)'
	mv $@.part $@

$(BUILD)/rtl/faiplace_logic_synth.log: $(RTL)
	mkdir -p $(BUILD)/rtl
	yosys -q -l $@.part -p '$(LOGIC_SYNTH)'
	mv $@.part $@

# TESTS
test:
	$(PYTHON) -m pytest -q tests

# BENCHES, ONE CORNER (CORNER=tt by default)
CORNER ?= tt
loop ring divider relock pump:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# The logic bench has no corner: it runs the plant at tt, ss_hot and ff_cold in one process.
logic:
	$(PYTHON) benches/run_logic.py

# Each patch in tests/faults/logic_slips goes into its own scratch copy under build/slips, which
# then runs make build and the logic bench. The table at the end is the one in doc/logic_bench.md.
.PHONY: logic-slips
logic-slips:
	$(PYTHON) benches/run_slips.py

signoff:
	signoff run $(CONFIG)

# LOOP RUNS ALONE, ONE CORNER
short:
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/run_loop.py --skip-settling

settling:
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/run_loop.py --skip-short

# The settling run's step with the state feedback off, outside sign-off. The model settles it in
# about 45 cycles, but the tail on transistors is slower (doc/notes/narrow_acquisition.md).
narrow:
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/run_loop.py --narrow-only --cycles 192

# CROSSINGS OUTSIDE SIGN-OFF
# Each bench's figures go to build/crossings/CORNER/BLOCK.txt. A bench that fails does not stop the
# others, but the target fails at the end. BLOCKS picks some of them (make crossings BLOCKS=ring).
CROSSING_CORNERS := ss_cold ff_hot_low
BLOCKS ?= ring divider relock pump
crossings:
	@status=0; \
	for corner in $(CROSSING_CORNERS); do \
	  mkdir -p $(BUILD)/crossings/$$corner; \
	  for block in $(BLOCKS); do \
	    echo "== $$block at $$corner"; \
	    SIGNOFF_CORNER=$$corner $(PYTHON) benches/run_$$block.py > $(BUILD)/crossings/$$corner/$$block.txt \
	      || { echo "$$block bench failed at $$corner"; status=1; }; \
	    cat $(BUILD)/crossings/$$corner/$$block.txt; \
	  done; \
	done; \
	exit $$status

clean:
	rm -rf $(BUILD)

# MODEL SWEEPS
# Design-review sweeps on the model, nominal parameters or PARAMS=blocks.json of a model bench run
PARAMS ?=
MODEL_SWEEPS := model-dr1 model-dr2 model-dr3 model-dr6 model-dr7 model-dr10 model-accuracy model-grid
.PHONY: model-sweeps $(MODEL_SWEEPS)

model-sweeps: $(MODEL_SWEEPS)

$(MODEL_SWEEPS):
	$(PYTHON) -m model.sweeps $(patsubst model-%,%,$@) $(if $(PARAMS),--params $(PARAMS))
