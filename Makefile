# Rowan-Biquad: build, main job, tests and sign-off
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup cells run test signoff blocks

setup:
	apt-get update -qq
	apt-get install -y -qq make patch git >/dev/null
	$(PYTHON) -m pip install -q --no-cache-dir -r requirements.txt

# generated netlists and patches; the check fails on a stale copy
cells:
	$(PYTHON) scripts/gen_cells.py
	$(PYTHON) scripts/make_fault_patches.py
	$(PYTHON) scripts/sync_dtmos_bench.py
	git diff --exit-code -- cells/trim.spice cells/caps.spice tests/faults benches/dtmos.sp

run: setup cells
	$(PYTHON) scripts/response.py

test: setup cells
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# block benches that no row judges, at every corner
BLOCK_BENCHES := noise_cdu noise_ota noise_rgm gout
blocks:
	@for bench in $(BLOCK_BENCHES); do \
	  for corner in tt ss_cold ff_hot; do \
	    signoff sim signoff/rowan_biquad.toml $$bench --corner $$corner | grep "^$$bench " || exit 1; \
	  done; \
	done
