# amber-gate build and test

PYTHON ?= .venv/bin/python
CORNERS ?= tt
CELLS_tt ?= sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__dlxtn_2 \
	sky130_fd_sc_hd__dlclkp_1 sky130_fd_sc_hd__sdlclkp_4 sky130_fd_sc_hd__sdfxtp_1 \
	sky130_fd_sc_hd__sedfxtp_1
# Arcs withheld after the default rounds of added points, run again with more, as
# CELL:ARC:ROUNDS per corner
RERUN_tt ?= sky130_fd_sc_hd__sedfxtp_1:CLK_DE_setup_rising:4 \
	sky130_fd_sc_hd__sedfxtp_1:CLK_SCE_setup_rising:4 \
	sky130_fd_sc_hd__sedfxtp_1:CLK_DE_hold_rising:4 \
	sky130_fd_sc_hd__sedfxtp_1:CLK_SCE_hold_rising:5
SIGNOFF ?= signoff
SAMPLE ?= signoff/ci_sample

export OMP_NUM_THREADS := 1
export MPLCONFIGDIR ?= $(CURDIR)/build/mpl

.PHONY: all measure lib merge sample sample-liberty unit studies study-report methods gate \
	median borrow borrow-check signoff test fixtures clean

all: $(PYTHON)
	$(MAKE) measure
	$(MAKE) lib
	$(MAKE) merge

# Simulate every cell at every corner
measure: $(PYTHON)
	$(foreach corner,$(CORNERS),$(PYTHON) -m amber_gate characterise --corner $(corner) $(CELLS_$(corner)) &&) true
	$(foreach corner,$(CORNERS),$(foreach entry,$(RERUN_$(corner)),$(PYTHON) -m amber_gate characterise --corner $(corner) --arcs $(word 2,$(subst :, ,$(entry))) --rounds $(word 3,$(subst :, ,$(entry))) $(word 1,$(subst :, ,$(entry))) &&)) true

# Write the committed per-cell Liberty from the measurement files, and keep a cell over the
# kit median in lib/unreleased instead
lib: $(PYTHON)
	$(foreach corner,$(CORNERS),$(PYTHON) -m amber_gate liberty --corner $(corner) $(CELLS_$(corner)) &&) true

# Merge the committed files into one library per corner
merge: $(PYTHON)
	$(foreach corner,$(CORNERS),$(PYTHON) -m amber_gate merge --out build/lib/amber_gate__$(corner).lib lib/$(corner)/*.lib &&) true

# Rebuild the CI sample from scratch and merge it with the committed rest
sample: $(PYTHON)
	$(PYTHON) -m amber_gate sample --sample $(SAMPLE)

# Rewrite the sample's Liberty from its measurement files, without ngspice
sample-liberty: $(PYTHON)
	$(PYTHON) -m amber_gate sample --sample $(SAMPLE) --liberty-only

unit: $(PYTHON)
	$(PYTHON) -m pytest -q

# Run the nested-sweep and RC studies and hold them to their bounds
studies: $(PYTHON)
	$(PYTHON) -m amber_gate study

# Rewrite the committed use case 1 report from a fresh run of the studies
study-report: $(PYTHON)
	$(PYTHON) -m amber_gate study --report doc/use_case_1.md

# Compare the measurement methods with the reference and rewrite doc/methods.md
methods: $(PYTHON)
	$(PYTHON) -m amber_gate methods --report doc/methods.md

# Hold the rebuilt sample's tables to the reference at the committed CI points
gate: $(PYTHON)
	$(PYTHON) -m amber_gate gate --sample $(SAMPLE)

# Hold every cell of the merged libraries to the kit median bound
median: $(PYTHON)
	$(PYTHON) -m amber_gate median

# Compare latch time borrowing in ngspice and OpenSTA on the committed library, and rewrite
# doc/time_borrowing.md
borrow: $(PYTHON)
	$(PYTHON) -m amber_gate borrow --report doc/time_borrowing.md

# Hold the library just written in build/lib to the same borrowing bounds
borrow-check: $(PYTHON)
	$(PYTHON) -m amber_gate borrow --lib build/lib

signoff: $(PYTHON)
	@cat signoff/pending
	$(PYTHON) -m amber_gate pending
	$(SIGNOFF) run signoff/amber_gate.toml

test: unit studies sample gate median borrow-check signoff

# Create the virtual environment on first use
.venv/bin/python:
	python3.11 -m venv .venv
	.venv/bin/python -m pip install -q -e .

# Copy a reference document that the tests read, unchanged
fixtures:
	@test -n "$(REFERENCE)" || { echo "make fixtures: set REFERENCE to the folder of the reference documents" >&2; exit 1; }
	install -m 644 "$(REFERENCE)/ngspice-survival-card.txt" tests/fixtures/ngspice-survival-card.txt
	sha256sum tests/fixtures/ngspice-survival-card.txt

clean:
	rm -rf build
