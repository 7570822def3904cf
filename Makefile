# ============================================================================
# Makefile : HEAL build, tests and sign-off
# ============================================================================

PYTHON  ?= python3
CONFIG  := signoff/heal.toml
CORNER  ?= tt
BUILD   := build
RTL     := rtl/heal_seq.sv

.PHONY: all rtl logic flow test convert worst-code worst-code-runs crossings step-corners signoff runtime clean deps

all: rtl layout extracted-ota

# --- Python packages -----------------------------------------------------------
# The tests, the measurements and the plots need these; the stamp keeps
# later runs from asking the registry again.
PACKAGES := numpy pytest matplotlib
deps: $(BUILD)/.deps

$(BUILD)/.deps:
	@mkdir -p $(@D)
	$(PYTHON) -m pip install -q --disable-pip-version-check $(PACKAGES)
	@touch $@

# --- logic -------------------------------------------------------------------
rtl: $(BUILD)/rtl/heal_seq_cosim.vvp

$(BUILD)/rtl/heal_seq_cosim.vvp: benches/heal_seq_cosim.sv $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ benches/heal_seq_cosim.sv $(RTL)

# Self-checking bench against model/sequence.py; prints failures and
# unknown_outputs.  LOGIC_DIR holds the vectors and the compiled bench.
LOGIC_DIR ?= $(BUILD)/logic
logic:
	@mkdir -p $(LOGIC_DIR)
	@$(PYTHON) -m tests.rtl.make_vectors --out $(LOGIC_DIR)/heal_seq.vec
	@iverilog -g2012 -o $(LOGIC_DIR)/tb_heal_seq.vvp tests/rtl/tb_heal_seq.sv $(RTL)
	@vvp -n $(LOGIC_DIR)/tb_heal_seq.vvp +vectors=$(LOGIC_DIR)/heal_seq.vec

# The kit's stock OpenROAD flow on the sequencer; prints violations,
# setup_slack_ns and hold_slack_ns.  FLOW_DIR holds the run and its logs.
FLOW_DIR ?= $(BUILD)/flow
flow:
	@$(PYTHON) flow/run.py $(FLOW_DIR)

# --- layout ------------------------------------------------------------------
# The drawn capacitor trio from the kit's PCells; needs the klayout module.
PYTHON_EXE ?= python3
.PHONY: layout layout-png

layout: $(BUILD)/gds/heal_caps.gds $(BUILD)/gds/heal_sw.gds $(BUILD)/gds/heal_ota.gds

$(BUILD)/gds/heal_caps.gds: layout/heal_caps.py
	$(PYTHON_EXE) layout/heal_caps.py

$(BUILD)/gds/heal_sw.gds: layout/heal_sw.py
	$(PYTHON_EXE) layout/heal_sw.py

$(BUILD)/gds/heal_ota.gds: layout/heal_ota.py
	$(PYTHON_EXE) layout/heal_ota.py

# The drawn OTA extracted by signoff (Magic), its fingers merged into one
# device of ng fingers as the schematic writes them (layout/merge_fingers.py).
# Generated under build/, never committed.
.PHONY: extracted-ota
extracted-ota: $(BUILD)/extracted/heal_ota_merged.spice

$(BUILD)/extracted/heal_ota_merged.spice: $(BUILD)/gds/heal_ota.gds layout/merge_fingers.py
	signoff extract signoff/heal_ota.toml heal_ota
	$(PYTHON_EXE) layout/merge_fingers.py $(BUILD)/extracted/heal_ota.spice $@

# Picture of the layout for the documentation (committed).
layout-png: $(BUILD)/gds/heal_caps.gds $(BUILD)/gds/heal_sw.gds $(BUILD)/gds/heal_ota.gds
	$(PYTHON_EXE) layout/heal_caps_png.py $< doc/figures/heal_caps_layout.png
	$(PYTHON_EXE) layout/heal_caps_png.py $(BUILD)/gds/heal_sw.gds doc/figures/heal_sw_layout.png
	$(PYTHON_EXE) layout/heal_caps_png.py $(BUILD)/gds/heal_ota.gds doc/figures/heal_ota_layout.png

# --- tests -------------------------------------------------------------------
test: deps rtl
	$(PYTHON) -m pytest -q tests

# --- main job: the acceptance codes at typical -----------------------------------
CONVERT_RUN = $(BUILD)/signoff/heal.sim.convert/spec/convert/$(CORNER)
convert: deps rtl layout extracted-ota
	signoff sim $(CONFIG) convert --corner $(CORNER) --samples 0
	SIGNOFF_DIR=$(CONVERT_RUN) $(PYTHON) -m heal.convert_post
	$(PYTHON) -m heal.plot $(CONVERT_RUN)/convert.txt $(BUILD)/convert_$(CORNER).png

# Fifth acceptance code: the model bench at the three corners, then the
# generated model/acceptance.py and the code sources of the benches. A row
# the model misses (noise) makes signoff sim exit 1, so the block
# parameters it saved are checked for instead.
MODEL_CORNERS = tt ss_1v08_m20 ff_1v32_105
worst-code: deps rtl layout extracted-ota
	for corner in $(MODEL_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --samples 0 \
	    --out $(BUILD)/model/$$corner; \
	  test -f $(BUILD)/model/$$corner/spec/model/$$corner/params.json || exit 1; \
	done
	$(PYTHON) -m model.worst_code $(foreach corner,$(MODEL_CORNERS),\
	  $(corner)=$(BUILD)/model/$(corner)/spec/model/$(corner)/params.json)
	$(PYTHON) -m benches.make_codes

# Worst code of the transistor runs: endpoints and one-bit codes at three
# corners side by side, summed by heal.superpose. The codes bench lives in
# benches/sweeps.toml, out of CI's way.
SWEEPS        := benches/sweeps.toml
CODES_CORNERS := tt ss_1v08_m20 ff_1v32_105
CODES_RUNS     = $(foreach c,$(CODES_CORNERS),$(BUILD)/codes_$(c)/spec/codes/$(c))
worst-code-runs: deps rtl layout extracted-ota
	@mkdir -p $(BUILD)
	@pids=; for c in $(CODES_CORNERS); do \
	    signoff sim $(SWEEPS) codes --corner $$c --samples 0 --out $(BUILD)/codes_$$c \
	        > $(BUILD)/codes_$$c.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for p in $$pids; do wait $$p || status=1; done; exit $$status
	$(PYTHON) -m heal.superpose --worst $(CODES_RUNS) > $(BUILD)/worst_code.txt
	@cat $(BUILD)/worst_code.txt

# Each block's short benches at the crossings of the ranges, outside CI.
CROSSINGS        := signoff/crossings.toml
CROSSING_CORNERS := ff_1v08_105 ss_1v08_m20_bcs ff_1v32_105_wcs ss_1v32_m20
CROSSING_BENCHES := switch inject leak hold stability ota
crossings: deps rtl layout extracted-ota
	@mkdir -p $(BUILD)/crossings
	@for c in $(CROSSING_CORNERS); do for b in $(CROSSING_BENCHES); do \
	    echo "$$c $$b"; done; done | xargs -P 4 -L 1 sh -c \
	    'signoff sim $(CROSSINGS) $$1 --corner $$0 --out $(BUILD)/crossings/$$0_$$1 \
	        > $(BUILD)/crossings/$$0_$$1.log 2>&1 || echo "failed: $$0 $$1"'
	@grep -h " = \|: " $(BUILD)/crossings/*.log | grep -v "^Not a sign-off" > $(BUILD)/crossings.txt
	@cat $(BUILD)/crossings.txt

# The first result after a full-scale step (bench step) at every corner
# and crossing, outside CI; CI runs it at ff_1v32_105 and ff_1v08_105.
STEP_RUNS := $(foreach c,tt ss_1v08_m20 ff_1v32_105,$(CONFIG):$(c)) \
             $(foreach c,$(CROSSING_CORNERS),$(CROSSINGS):$(c))
step-corners: deps rtl layout extracted-ota
	@mkdir -p $(BUILD)/step
	@for r in $(STEP_RUNS); do echo "$$r" | tr ':' ' '; done | xargs -P 4 -L 1 sh -c \
	    'signoff sim $$0 step --corner $$1 --samples 0 --out $(BUILD)/step/$$1 \
	        > $(BUILD)/step/$$1.log 2>&1 || echo "failed: $$1"'
	@for r in $(STEP_RUNS); do c=$${r#*:}; echo "== $$c"; \
	    grep -h "after\|step_err_lsb\|error" $(BUILD)/step/$$c.log; done | tee $(BUILD)/step.txt

# --- sign-off ------------------------------------------------------------------
signoff: deps rtl layout extracted-ota
	signoff run $(CONFIG)

# Slowest whole-circuit transient: slow corner with one mismatch sample.
runtime: deps rtl layout extracted-ota
	/usr/bin/time -f "convert ss_1v08_m20 one sample: %e s wall, %U s user" \
	    signoff sim $(CONFIG) convert --corner ss_1v08_m20 --samples 1

clean:
	rm -rf $(BUILD)
