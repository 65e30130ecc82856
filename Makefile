# ============================================================================
# Makefile  SAVOR receiver simulation, tests and sign-off
# ============================================================================

CONFIG   := signoff/savor.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS  := tt ss_cold ff_hot
BENCHES  := directivity chain compression supply leakage termination stability startup
PYTHON   ?= python3

.PHONY: chain test pytest signoff dc latch cputime lock

# ----------------------------------------------------------------------------
# Chain at the typical corner
# ----------------------------------------------------------------------------

chain:
	signoff sim $(CONFIG) chain --corner tt --samples 0

# ----------------------------------------------------------------------------
# What CI runs
# ----------------------------------------------------------------------------

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# ----------------------------------------------------------------------------
# Design checks outside the rows
# ----------------------------------------------------------------------------

# buffer headroom, Vds - Vdsat of every device
dc:
	@for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) buffer_dc --corner $$corner --samples 0 || exit 1; \
	done

# operating point started with the IF outputs at vdd
latch:
	@for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) latch --corner $$corner --samples 0 || exit 1; \
	done

# CPU time of each bench at tt, one run each
cputime:
	@for bench in $(BENCHES); do \
	  /usr/bin/time -f "$$bench %U s user, %e s wall" \
	    signoff sim $(CONFIG) $$bench --corner tt --samples 0 > /dev/null || exit 1; \
	done

lock:
	rsync -rl --exclude pending ../shared/lock/ .
