# ============================================================================
# Makefile  SAVOR receiver simulation, tests and sign-off
# ============================================================================

CONFIG   := signoff/savor.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS  := tt ss_cold ff_hot
BENCHES  := directivity chain compression supply leakage termination stability startup
PYTHON   ?= python3

.PHONY: deps chain test pytest signoff layout extract rtl logic flow noise model-sweep compression-peak plots pictures crossed leakage-seeds load-step dc latch cputime currents lock

# ----------------------------------------------------------------------------
# Chain at the typical corner
# ----------------------------------------------------------------------------

chain: extract
	signoff sim $(CONFIG) chain --corner tt --samples 0

# ----------------------------------------------------------------------------
# Python packages, installed once for each change of requirements.txt
# ----------------------------------------------------------------------------

DEPS_STAMP := build/requirements.stamp

deps: $(DEPS_STAMP)

$(DEPS_STAMP): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# ----------------------------------------------------------------------------
# What CI runs
# ----------------------------------------------------------------------------

test: pytest layout extract rtl signoff

pytest: deps
	$(PYTHON) -m pytest -q tests

# The receiver's configuration starts first, on every core. signoff starts
# its runs in the order of the rows, so its longest, the startup bench, comes
# last and leaves cores idle while it runs. The other configurations start
# when its startup runs have begun (or when it has ended), on three cores, so
# that no more runs than cores share the machine: shared cores inflated CPU
# time by a quarter. Each log is printed when its run ends.
SIDE_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))
SIDE_SLOTS   := 3
MAIN_LAST    := build/signoff/savor/spec/startup

signoff:
	@mkdir -p build/logs
	@rm -rf $(MAIN_LAST)
	@signoff run $(CONFIG) > build/logs/savor.log 2>&1 & main=$$!; \
	while kill -0 $$main 2> /dev/null && [ ! -d $(MAIN_LAST) ]; do sleep 5; done; \
	status=0; \
	for config in $(SIDE_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $(SIDE_SLOTS) || status=1; \
	done; \
	wait $$main || status=1; \
	echo "== signoff run $(CONFIG)"; \
	cat build/logs/savor.log; \
	exit $$status

# ----------------------------------------------------------------------------
# Drawn blocks
# ----------------------------------------------------------------------------

LAYOUTS := $(wildcard layout/savor_*.py)

layout: deps
	@mkdir -p build/gds
	@for script in $(LAYOUTS); do \
	  echo "== $$script"; \
	  $(PYTHON) $$script || exit 1; \
	done

# Magic's netlists of the drawn blocks, with each MOS's fingers merged back
# into one instance for simulation speed. The LO driver's narrow fingers, the
# bias block's unit devices and the decoupling's capacitor fingers are kept as
# copies of one finger, whose model bin is the right one. The LO driver's own
# configuration signs off on the merged netlist, so its extraction empties
# that entry to take Magic's.
MERGED     := savor_term_switch savor_mixer savor_buffer savor_lo_driver savor_if_amp savor_bias \
              savor_decap
COPIES     := savor_lo_driver savor_bias savor_decap
OWN_MERGED := savor_lo_driver

extract: layout
	@mkdir -p build/merged
	@for cell in $(MERGED); do \
	  case " $(COPIES) " in *" $$cell "*) copies=--copies ;; *) copies= ;; esac; \
	  case " $(OWN_MERGED) " in *" $$cell "*) own="-D merged=" ;; *) own= ;; esac; \
	  signoff extract signoff/$$cell.toml $$own $$cell || exit 1; \
	  $(PYTHON) layout/merge_fingers.py $$copies build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

# ----------------------------------------------------------------------------
# Control logic for the receiver's co-simulation
# ----------------------------------------------------------------------------

# Icarus image of savor_ctrl that the sequence bench loads through d_cosim
rtl:
	@mkdir -p build/rtl
	iverilog -g2012 -c rtl/savor_ctrl.f -o build/rtl/savor_ctrl.vvp

# logic bench and reset test, and the OpenROAD flow, as CI runs them
logic:
	signoff sim $(CONFIG) logic --out build/logic

flow:
	signoff sim $(CONFIG) flow --out build/flow

# pictures of the drawn blocks for doc/
pictures: layout
	@for script in $(LAYOUTS); do \
	  cell=$$(basename $$script .py); \
	  $(PYTHON) layout/picture.py build/gds/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

# ----------------------------------------------------------------------------
# Design checks outside the rows
# ----------------------------------------------------------------------------

# buffer headroom, Vds - Vdsat of every device, on the schematic because the
# extracted buffer renames its devices finger by finger
dc:
	@for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) buffer_dc --corner $$corner --samples 0 --schematic || exit 1; \
	done

# crossed corners, each block's shortest bench, then chain and compression at
# the two crossings with a 1.62 V supply, where headroom is least
CROSSED  := signoff/outside/savor_crossed.toml
CROSSINGS := ss_cold_high_supply,ff_hot_low_supply,ss_cold_low_passives,ff_hot_high_passives,tt_cold_low_passives,tt_hot_high_passives

crossed: extract
	signoff sim $(CROSSED) directivity termination stability leakage --corner $(CROSSINGS) -j 4 --out build/crossed/short
	signoff sim $(CROSSED) chain compression --corner ss_cold_low_passives,ff_hot_low_supply -j 4 --out build/crossed/long

# LO leakage over five fixed mismatch seeds at tt
leakage-seeds:
	signoff sim signoff/outside/savor_leakage_seeds.toml leakage --corner tt --samples 5 -j 4 --out build/leakage_seeds

# corrected error of the tt chain for the load standard's step and +-10 fF
LOAD_STEP_RUN := build/load_step
load-step: extract
	signoff sim $(CONFIG) chain --corner tt --samples 0 --out $(LOAD_STEP_RUN)
	@step=$$($(PYTHON) -c "import sys; sys.path.insert(0, 'model'); from savor.standards import SWITCH_DELTA_FARAD as s; print(s * 1e15)"); \
	for offset in -10 0 10; do \
	  ff=$$($(PYTHON) -c "print(f'{$$step + $$offset:.1f}')"); \
	  echo "== switch step $$ff fF"; \
	  SIGNOFF_DIR=$(LOAD_STEP_RUN)/spec/chain/tt SIGNOFF_VDD=1.8 \
	    $(PYTHON) bench/chain_post.py --switch-delta-ff $$ff | grep gamma_error || exit 1; \
	done

# noise estimate from .noise with the LO parked, in both mixer states
noise: extract
	signoff sim $(CONFIG) noise --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/noise

# model curves beside transistor points at the locked corners, and their
# plots in doc/
MODEL_SWEEP := build/model_sweep

model-sweep: extract
	signoff sim signoff/outside/savor_model_sweep.toml model_sweep --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out $(MODEL_SWEEP)
	$(PYTHON) doc/plots/conversion_gain.py $(MODEL_SWEEP)/spec/model_sweep
	$(PYTHON) doc/plots/compression.py $(MODEL_SWEEP)/spec/model_sweep

# compression where the core supply's impedance peaks, on the schematic and
# on the extracted blocks
compression-peak: extract
	signoff sim signoff/savor_schematic.toml compression_peak --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/compression_peak/schematic
	signoff sim signoff/savor_cases.toml compression_peak --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/compression_peak/extracted

# datasheet plots: directivity from a sign-off run, and the electrode
# corrected across the band in each corner folder of a model sweep
SIGNOFF_RUN ?= build/signoff/savor
SWEEP_RUN   ?= $(MODEL_SWEEP)

plots:
	$(PYTHON) doc/plots/directivity.py $(SIGNOFF_RUN)
	@for terms in $$(find $(SWEEP_RUN) -name raw_terms.csv | sort); do \
	  echo "== $$(dirname $$terms)"; \
	  $(PYTHON) bench/correct_band.py $$(dirname $$terms) || exit 1; \
	done
	$(PYTHON) doc/plots/corrected_electrode.py $(SWEEP_RUN)

# every drawn DC path above 0.1 mA at ff_hot against the kit's current limits,
# written to doc/current_table.rst for the datasheet
CURRENTS := build/currents

currents: extract
	signoff sim signoff/savor_buffer.toml buffer_currents --corner ff_hot --samples 0 --out $(CURRENTS)/savor_buffer
	signoff sim signoff/savor_bias.toml bias_currents --corner ff_hot --samples 0 --out $(CURRENTS)/savor_bias
	signoff sim signoff/savor_lo_driver.toml lo_driver --corner ff_hot --samples 0 --out $(CURRENTS)/savor_lo_driver
	signoff sim signoff/savor_if_amp.toml if_amp_cm --corner ff_hot --samples 0 --out $(CURRENTS)/savor_if_amp
	signoff sim $(CONFIG) termination --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out $(CURRENTS)/savor_term_switch
	$(PYTHON) layout/current_table.py --rst doc/current_table.rst $(CURRENTS)

# operating point started with the IF outputs at vdd
latch: extract
	@for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) latch --corner $$corner --samples 0 || exit 1; \
	done

# CPU time of each bench at tt, one run each
cputime: extract
	@for bench in $(BENCHES); do \
	  /usr/bin/time -f "$$bench %U s user, %e s wall" \
	    signoff sim $(CONFIG) $$bench --corner tt --samples 0 > /dev/null || exit 1; \
	done

lock:
	rsync -rl --exclude pending ../shared/lock/ .
