# amber-gate build and test

PYTHON ?= .venv/bin/python
ALL_CORNERS := tt ss ff

# Run the corners whose CELLS_CORNER is given on the command line, unless CORNERS is given too
NAMED_CORNERS := $(foreach corner,$(ALL_CORNERS),\
	$(if $(filter command line,$(origin CELLS_$(corner))),$(corner)))
CORNERS ?= $(or $(strip $(NAMED_CORNERS)),$(ALL_CORNERS))
LIBRARY_CELLS := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__buf_1 \
	sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__dlxtn_2 sky130_fd_sc_hd__dlclkp_1 \
	sky130_fd_sc_hd__sdlclkp_4 sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__sedfxtp_1
CELLS_tt ?= $(LIBRARY_CELLS)
CELLS_ss ?= $(LIBRARY_CELLS)
CELLS_ff ?= $(LIBRARY_CELLS)
# Arcs that miss their bound after the default rounds of added points, run with more, as
# CELL:ARC:ROUNDS per corner
RERUN_tt ?= sky130_fd_sc_hd__sedfxtp_1:CLK_DE_setup_rising:4 \
	sky130_fd_sc_hd__sedfxtp_1:CLK_SCE_setup_rising:4 \
	sky130_fd_sc_hd__sedfxtp_1:CLK_DE_hold_rising:4 \
	sky130_fd_sc_hd__sedfxtp_1:CLK_SCE_hold_rising:5
RERUN_ss ?= sky130_fd_sc_hd__sdfxtp_1:CLK_SCE_setup_rising:5 \
	sky130_fd_sc_hd__sdfxtp_1:CLK_SCE_hold_rising:5 \
	sky130_fd_sc_hd__sedfxtp_1:CLK_DE_setup_rising:4 \
	sky130_fd_sc_hd__sedfxtp_1:CLK_SCE_setup_rising:4 \
	sky130_fd_sc_hd__sedfxtp_1:CLK_DE_hold_rising:4 \
	sky130_fd_sc_hd__sedfxtp_1:CLK_SCE_hold_rising:5
RERUN_ff ?= sky130_fd_sc_hd__sdfxtp_1:CLK_D_setup_rising:6 \
	sky130_fd_sc_hd__sdfxtp_1:CLK_SCE_setup_rising:6 \
	sky130_fd_sc_hd__sedfxtp_1:CLK_DE_setup_rising:4 \
	sky130_fd_sc_hd__sedfxtp_1:CLK_SCE_setup_rising:4 \
	sky130_fd_sc_hd__sedfxtp_1:CLK_DE_hold_rising:4 \
	sky130_fd_sc_hd__sedfxtp_1:CLK_SCE_hold_rising:5
# Extracted rerun rows, as CELL:ARC:ROUNDS per corner
RERUN_extracted_tt ?=
CHARACTERISE ?= $(PYTHON) -m amber_gate characterise
SIGNOFF ?= signoff
SAMPLE ?= signoff/ci_sample

export OMP_NUM_THREADS := 1
export MPLCONFIGDIR ?= $(CURDIR)/build/mpl

# Netlist kinds to build, and the corners at which each kind is built. A corner's cells are
# built in every kind listed there.
NETLISTS ?= plain extracted
EXTRACTED_BUILT := tt
CORNERS_plain := $(if $(filter plain,$(NETLISTS)),$(CORNERS))
CORNERS_extracted := $(if $(filter extracted,$(NETLISTS)),$(filter $(EXTRACTED_BUILT),$(CORNERS)))

# Files of the listed cells, by kind and corner
MEASURE_FILES := $(foreach corner,$(CORNERS_plain),$(foreach cell,$(CELLS_$(corner)),\
	build/measure/$(corner)/$(cell).json))
EXTRACTED_FILES := $(foreach corner,$(CORNERS_extracted),$(foreach cell,$(CELLS_$(corner)),\
	build/measure/extracted/$(corner)/$(cell).json))
EXTRACTED_NETLISTS := $(addprefix build/extract/,$(addsuffix .spice,\
	$(sort $(foreach corner,$(CORNERS_extracted),$(CELLS_$(corner))))))
ALL_MEASURE := $(MEASURE_FILES) $(EXTRACTED_FILES)
STAMPS := $(ALL_MEASURE:build/measure/%.json=build/stamp/%.stamp)
WRITTEN := $(ALL_MEASURE:build/measure/%.json=build/written/%.done)
MERGED := $(foreach corner,$(CORNERS_plain),build/lib/amber_gate__$(corner).lib) \
	$(foreach corner,$(CORNERS_extracted),build/lib/amber_gate_extracted__$(corner).lib)
$(foreach corner,$(CORNERS),$(eval WRITTEN_$(corner) := $(filter build/written/$(corner)/%,\
	$(WRITTEN))))
$(foreach corner,$(CORNERS),$(eval WRITTEN_extracted_$(corner) := \
	$(filter build/written/extracted/$(corner)/%,$(WRITTEN))))

PLAN_CELLS := $(foreach corner,$(CORNERS_plain),--cells $(corner) $(CELLS_$(corner))) \
	$(foreach corner,$(CORNERS_extracted),--extracted $(corner) $(CELLS_$(corner)))

# Rerun rows of the listed cells, and of every cell for the stale check
LISTED_RERUNS := $(foreach corner,$(CORNERS_plain),--rerun $(corner) \
	"$(filter $(addsuffix :%,$(CELLS_$(corner))),$(RERUN_$(corner)))") \
	$(foreach corner,$(CORNERS_extracted),--extracted-rerun $(corner) \
	"$(filter $(addsuffix :%,$(CELLS_$(corner))),$(RERUN_extracted_$(corner)))")
ALL_RERUNS := $(foreach corner,$(ALL_CORNERS),--rerun $(corner) "$(RERUN_$(corner))") \
	$(foreach corner,$(EXTRACTED_BUILT),--extracted-rerun $(corner) \
	"$(RERUN_extracted_$(corner))")

# Cells whose layout is extracted for the stale check and the CI sample
EXTRACT_CELLS := $(LIBRARY_CELLS)

.PHONY: all extract plan measure lib merge stale sample sample-liberty unit studies study-report \
	methods corner-methods extracted-methods convergence scan gate median borrow borrow-check counter sta-counter ring ring-report \
	corners-report cost signoff test fixtures clean FORCE

all: merge

# Print which measurements will run and why; make -n prints the commands as well
plan: $(STAMPS)

measure: $(ALL_MEASURE)

lib: $(WRITTEN)

merge: $(MERGED)

# Extract every library cell from the kit's layout with Magic, in a dry run too, because
# the plan reads the extracted netlists
extract: $(addprefix build/extract/,$(addsuffix .spice,$(EXTRACT_CELLS)))

build/extract/%.spice: extract/cell.tcl amber_gate/extract.py | $(PYTHON)
	+$(PYTHON) -m amber_gate extract $*

# Set every stamp in one step, so the whole plan is printed before the first run. The stamp
# of a current measurement is dated 1970, and of one to run, now. An extracted digest reads
# the cell's extracted netlist.
$(STAMPS) &: FORCE $(EXTRACTED_NETLISTS) | $(PYTHON)
	+@$(PYTHON) -m amber_gate plan $(PLAN_CELLS) $(LISTED_RERUNS)

# Simulate one cell at one corner with its own rerun rows
OWN_RERUNS = $(addprefix --rerun ,$(filter $(*F):%,$(RERUN_$(*D))))
build/measure/%.json: build/stamp/%.stamp
	$(CHARACTERISE) --corner $(*D) $(*F) $(OWN_RERUNS)

# Simulate one extracted cell; make takes this rule for the shorter stem
OWN_EXTRACTED_RERUNS = $(addprefix --rerun ,$(filter $(*F):%,$(RERUN_extracted_$(*D))))
build/measure/extracted/%.json: build/stamp/extracted/%.stamp
	$(CHARACTERISE) --netlist extracted --corner $(*D) $(*F) $(OWN_EXTRACTED_RERUNS)

# Write the committed per-cell Liberty, and keep a cell over the kit median in lib/unreleased
build/written/%.done: build/measure/%.json amber_gate/liberty.py amber_gate/kitmedian.py \
		amber_gate/cells.py
	$(PYTHON) -m amber_gate liberty --corner $(*D) $(*F)
	@mkdir -p $(@D) && touch $@

# Write an extracted cell's Liberty into lib/extracted, held to the extracted median bound
build/written/extracted/%.done: build/measure/extracted/%.json amber_gate/liberty.py \
		amber_gate/kitmedian.py amber_gate/cells.py
	$(PYTHON) -m amber_gate liberty --netlist extracted --corner $(*D) $(*F)
	@mkdir -p $(@D) && touch $@

# Merge the committed files into one library per corner, and copy the corner's unreleased
# files beside it for the ring. The committed files are not listed as prerequisites, because
# the kit median moves a file between lib and lib/unreleased.
.SECONDEXPANSION:
build/lib/amber_gate__%.lib: $$(WRITTEN_$$*)
	$(PYTHON) -m amber_gate merge --out $@ lib/$*/*.lib
	rm -rf build/lib/unreleased/$*
	if [ -d lib/unreleased/$* ]; then mkdir -p build/lib/unreleased/$* && \
		cp lib/unreleased/$*/*.lib build/lib/unreleased/$*/; fi

build/lib/amber_gate_extracted__%.lib: $$(WRITTEN_extracted_$$*)
	$(PYTHON) -m amber_gate merge --out $@ lib/extracted/$*/*.lib
	rm -rf build/lib/extracted/unreleased/$*
	if [ -d lib/extracted/unreleased/$* ]; then mkdir -p build/lib/extracted/unreleased/$* && \
		cp lib/extracted/unreleased/$*/*.lib build/lib/extracted/unreleased/$*/; fi

# Fail on a committed file of either kind that the current code can no longer make
stale: extract | $(PYTHON)
	$(PYTHON) -m amber_gate stale $(ALL_RERUNS)

# Rebuild the CI sample from scratch and merge it with the committed rest
sample: extract | $(PYTHON)
	$(PYTHON) -m amber_gate sample --sample $(SAMPLE)

# Rewrite the sample's Liberty from its measurement files, without ngspice
sample-liberty: extract | $(PYTHON)
	$(PYTHON) -m amber_gate sample --sample $(SAMPLE) --liberty-only

# Run the unit tests on every core, or on AMBER_GATE_JOBS workers
TEST_WORKERS ?= $(or $(AMBER_GATE_JOBS),$(shell nproc))
unit: $(PYTHON)
	$(PYTHON) -m pytest -q -n $(TEST_WORKERS) --durations=10

# Run the nested-sweep and RC studies and hold them to their bounds
studies: $(PYTHON)
	$(PYTHON) -m amber_gate study

# Rewrite the committed use case 1 report from a fresh run of the studies
study-report: $(PYTHON)
	$(PYTHON) -m amber_gate study --report doc/use_case_1.md

# Compare the measurement methods with the reference and rewrite doc/methods.md
methods: $(PYTHON)
	$(PYTHON) -m amber_gate methods --report doc/methods.md

# Hold the committed ss and ff tables and the chosen method to the reference at every
# comparison point, and replace the corner section of doc/methods.md
corner-methods: $(PYTHON)
	$(PYTHON) -m amber_gate corner-methods --corner ss --corner ff --report doc/methods.md

# Hold every committed extracted tt table and the chosen method to the reference on the
# extracted netlists, and replace the extracted section of doc/methods.md
extracted-methods: extract | $(PYTHON)
	$(PYTHON) -m amber_gate corner-methods --netlist extracted --corner tt \
		--report doc/methods.md

# Run the reference again with its step halved at ss and ff, and replace the convergence
# section of doc/methods.md
convergence: $(PYTHON)
	$(PYTHON) -m amber_gate convergence --corner ss --corner ff --report doc/methods.md

# Place single constraint boundaries by an offset scan, and replace the scan section of
# doc/methods.md
scan: $(PYTHON)
	$(PYTHON) -m amber_gate scan --report doc/methods.md

# Hold the rebuilt sample's tables to the reference at the committed CI points
gate: extract | $(PYTHON)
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

# Map the counter onto the merged tt library and simulate it with the kit's models
counter: $(PYTHON)
	$(PYTHON) -m amber_gate counter $(addprefix --extracted ,$(EXTRACTED_BUILT))

# Time the mapped counter in OpenSTA and sum its critical paths from the written tables
sta-counter: $(PYTHON)
	$(PYTHON) -m amber_gate sta-counter $(addprefix --extracted ,$(EXTRACTED_BUILT))

# Simulate the ring at each corner of CORNERS and predict its period from build/lib, in each
# kind of NETLISTS built there; set STAGES for a longer ring
RING_NETLISTS = $(if $(CORNERS_extracted),build/extract/sky130_fd_sc_hd__dlxtp_1.spice \
	build/extract/sky130_fd_sc_hd__inv_1.spice)
RING_OPTIONS = $(addprefix --corner ,$(CORNERS_plain)) \
	$(addprefix --extracted ,$(CORNERS_extracted)) $(if $(STAGES),--stages $(STAGES))
ring: $(RING_NETLISTS) | $(PYTHON)
	$(PYTHON) -m amber_gate ring $(RING_OPTIONS)

# Run the ring with its halved-step check, and rewrite doc/ring.md
ring-report: $(RING_NETLISTS) | $(PYTHON)
	$(PYTHON) -m amber_gate ring $(RING_OPTIONS) --report doc/ring.md

# Compare each cell's ss and ff tables with tt against the kit's, study inv_1 on the kit's
# older models, and rewrite doc/corners.md
corners-report: extract | $(PYTHON)
	$(PYTHON) -m amber_gate corners --report doc/corners.md

# Tabulate the transients and ngspice CPU of every measurement file into doc/cost.md
cost: $(PYTHON)
	$(PYTHON) -m amber_gate cost --report doc/cost.md $(if $(WALL),--wall "$(WALL)")

# Run both sign-off configurations whole, and fail when either fails
signoff: $(PYTHON)
	@cat signoff/pending
	$(PYTHON) -m amber_gate pending
	status=0; \
	$(SIGNOFF) run signoff/amber_gate.toml || status=1; \
	$(SIGNOFF) run signoff/amber_gate_extracted.toml || status=1; \
	exit $$status

test: unit stale studies sample gate median borrow-check counter sta-counter ring signoff

# Create the virtual environment on first use, in a dry run too, which needs it for the plan
.venv/bin/python:
	+python3.11 -m venv .venv
	+.venv/bin/python -m pip install -q -e '.[test]'

# Copy a reference document that the tests read, unchanged
fixtures:
	@test -n "$(REFERENCE)" || { echo "make fixtures: set REFERENCE to the folder of the reference documents" >&2; exit 1; }
	install -m 644 "$(REFERENCE)/ngspice-survival-card.txt" tests/fixtures/ngspice-survival-card.txt
	sha256sum tests/fixtures/ngspice-survival-card.txt

clean:
	rm -rf build
