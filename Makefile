# Rowan-Biquad: build, main job, tests and sign-off
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup cells layout run lint test sar signoff blocks crossings trim-transistors

setup:
	apt-get update -qq
	apt-get install -y -qq make patch git time >/dev/null
	$(PYTHON) -m pip install -q --no-cache-dir -r requirements.txt

# generated netlists and patches; the check fails on a stale copy
cells:
	$(PYTHON) scripts/gen_cells.py
	$(PYTHON) scripts/make_fault_patches.py
	$(PYTHON) scripts/sync_dtmos_bench.py
	git diff --exit-code -- cells/trim.spice cells/caps.spice tests/faults benches/dtmos.sp

run: setup cells
	$(PYTHON) scripts/response.py

lint:
	verilator --lint-only -Wall rtl/trim_sar.sv

test: setup cells lint
	$(PYTHON) -m pytest -q tests

# trim controller benches in Icarus
sar:
	sh benches/sar_tb.sh

# drawn cells, one Magic script each; Magic exits 0 after a script error,
# so a run counts only if it wrote its GDS and logged no error
LAYOUTS := $(wildcard layout/*.tcl)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	@test -f "$(MAGICRC)" || { echo "layout: no Magic set-up at $(MAGICRC)"; exit 1; }
	@mkdir -p build/layout
	@for script in $(LAYOUTS); do \
	  cell=$$(basename $$script .tcl); \
	  echo "== magic $$script"; \
	  rm -f build/layout/$$cell.gds; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $$script </dev/null >build/layout/$$cell.log 2>&1; \
	  if grep -q "^Error" build/layout/$$cell.log || [ ! -s build/layout/$$cell.gds ]; then \
	    cat build/layout/$$cell.log; \
	    echo "layout: $$script failed, see build/layout/$$cell.log"; \
	    exit 1; \
	  fi; \
	  grep "^$$cell:" build/layout/$$cell.log || true; \
	done

# The drawn cells' configurations run beside the macro's, each into its own
# log, which is printed once it ends; any failure fails the target.
MACRO_CONFIG := signoff/rowan_biquad.toml
signoff: layout
	@mkdir -p build/signoff-logs
	@running=""; \
	for config in $(filter-out $(MACRO_CONFIG),$(CONFIGS)); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config >build/signoff-logs/$$name.log 2>&1 & running="$$running $$!:$$config"; \
	done; \
	echo "== signoff run $(MACRO_CONFIG)"; \
	signoff run $(MACRO_CONFIG); status=$$?; \
	for entry in $$running; do \
	  config=$${entry#*:}; \
	  wait $${entry%%:*} || status=1; \
	  echo "== signoff run $$config"; \
	  cat build/signoff-logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

# block benches that no row judges, at every corner, in one call that
# extracts the drawn cells once and runs the benches side by side, listed
# longest first
BLOCK_BENCHES := compliance on_loss noise_split headroom noise_cdu noise_ota noise_rgm gout
BLOCK_JOBS ?= 8
blocks:
	signoff sim signoff/rowan_biquad.toml $(BLOCK_BENCHES) --corner tt,ss_cold,ff_hot -j $(BLOCK_JOBS) \
	  --out build/blocks

# the shortest benches and thd at the crossings, outside CI; spec/table.md holds
# the results
CROSSING_BENCHES := thd func gout gm_slope dtmos headroom
CROSSINGS := ss_0c_1v0,ss_0c_1v2,ss_70c_1v0,ff_70c_1v0,ff_70c_1v2,ff_0c_1v0,ff_0c_1v2,ss_lowcap,ff_highcap
crossings: layout
	signoff sim crossings/rowan_biquad.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j 6 --out build/crossings

# trim controller through the stock OpenROAD flow, with its slack and violations
.PHONY: flow
flow:
	sh flow/sar_flow.sh

# curves of the trimmed filter at the three corners for the datasheet, outside CI
.PHONY: datasheet
datasheet: layout
	$(PYTHON) scripts/datasheet_plots.py

# the trim logic in Icarus against the transistor filter, at 27 C and 1.1 V as in
# production test, outside CI
trim-transistors: layout
	@mkdir -p build
	iverilog -g2012 -s trim_sar_cosim -o build/trim_sar_cosim.vvp benches/trim_sar_cosim.sv rtl/trim_sar.sv
	signoff sim trim/rowan_biquad.toml trim_transistors --corner tt,ss_cold,ff_hot --at temp=27 --at vdd=1.1 -j 3 \
	  --out build/trim_transistors
