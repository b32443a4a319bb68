# Rowan-Biquad: build, main job, tests and sign-off
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup cells run test signoff

setup:
	apt-get update -qq
	apt-get install -y -qq make patch rsync >/dev/null
	$(PYTHON) -m pip install -q --no-cache-dir -r requirements.txt

# trim and caps are typed out by their generator; the check fails on a stale copy
cells:
	$(PYTHON) scripts/gen_cells.py
	git diff --exit-code -- cells/trim.spice cells/caps.spice

run: setup cells
	$(PYTHON) scripts/response.py

test: setup cells
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
