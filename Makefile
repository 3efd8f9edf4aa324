PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CELLS := vga_bias vga_ctrl vga_ctlfb vga_stage vga_cmfb vga_coupling
DRAWN := vga_coupling vga_cmfb vga_stage vga_ctrl vga_ctlfb
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
PYTHON := .venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all characterise crossings netlist layout layout-plots mim-area records record-gain-law record-noise record-offset test pytest signoff
.DELETE_ON_ERROR:

all: characterise

# CURVES can name some of the plots (frequency_response noise compression cmfb_loop gain_vs_control)
characterise: netlist layout $(PYTHON)
	$(PYTHON) -m capvega.characterise $(CURVES)

netlist: $(CELLS:%=build/cells/%.spice)

# the old netlist is removed first so that a failed run cannot leave it to pass the checks
build/cells/%.spice: cells/%.sch
	rm -f $@
	mkdir -p $(HOME)/.xschem build/cells
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' -o build/cells -N $*.spice $<
	test -f $@ || { echo "$@ was not written" >&2; exit 1; }
	grep -q '^\.subckt $* ' $@ || { echo "$@ has no .subckt $*" >&2; exit 1; }

layout: $(DRAWN:%=build/layout/%.gds)

# each cell is drawn in its own folder, beside the implant patches that its script writes
build/layout/%.gds: layout/%.tcl
	rm -rf $@ build/layout/$*
	mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../$< > magic.log 2>&1 < /dev/null
	! grep -iE '^error|invalid command|can.t read|expected|wrong # args' build/layout/$*/magic.log
	test -f build/layout/$*/$*.gds || { echo "$@ was not written" >&2; exit 1; }
	cp build/layout/$*/$*.gds $@

# the committed doc/plots/layout_*.png, from the built GDS
layout-plots: layout
	$(PYTHON_EXE) layout/plot.py $(DRAWN)

# box and cap_cmim area of the stage, for the datasheet
mim-area: build/layout/vga_stage.gds
	$(PYTHON_EXE) layout/mim_area.py vga_stage

$(PYTHON): requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

test: netlist pytest signoff

# numpy's OpenBLAS otherwise starts a spinning thread a core in every test's Python process, which cost
# as much CPU as the tests; signoff sets the same for its post-scripts
pytest: netlist $(PYTHON)
	OPENBLAS_NUM_THREADS=1 $(PYTHON) -m pytest -q tests

# every configuration is run whole; OPEN (all failures pending) and PASS pass, anything else fails
signoff: netlist layout $(PYTHON)
	@status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config 2>&1 | tee build/signoff-$$name.log; \
	  verdict=$$(tail -n 1 build/signoff-$$name.log); \
	  case "$$verdict" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	    *) echo "make: $$config ended with: $$verdict" >&2; status=1 ;; \
	  esac; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# outside CI: the short benches at the crossings of the ranges, one run each, on the extracted core, for the
# record in doc/crossings.rst (CI runs gain, band, response, cmfb and noise at the same corners through
# signoff/vga_crossings.toml); a missed row still leaves its figures, which the record prints in bold
CROSSINGS := $(shell awk '/^\[\[/ { corner = ($$0 == "[[corner]]") } corner && /^name = / { gsub(/"/, "", $$3); print $$3 }' signoff/vga_crossings.toml)
CROSSING_BENCHES := band cmfb compression function gain noise recovery response
CROSSING_JOBS ?= 4

crossings: netlist layout $(PYTHON)
	@test -n "$(CROSSINGS)" || { echo "make: no corners in signoff/vga_crossings.toml" >&2; exit 1; }
	rm -rf build/crossings
	mkdir -p build/crossings
	{ git rev-parse --short HEAD; git status --porcelain --untracked-files=no | grep -q . && echo "with local changes"; date +%F; } | paste -sd' ' > build/crossings/commit.txt
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo $$corner $$bench; done; done \
	  | xargs -P $(CROSSING_JOBS) -n 2 sh -c 'signoff sim signoff/vga_crossings.toml $$1 --corner $$0 --samples 0 --out build/crossings/$$0-$$1 > build/crossings/$$0-$$1.log 2>&1; true'
	$(PYTHON) -m capvega.crossings build/crossings doc/crossings.rst

# outside CI: the model's long records from its block runs at the locked corners on the extracted core, one page
# each in doc/records: the gain law on a fine control grid, the noise spectrum and the offset statistics
RECORD_CORNERS := tt ss_cold ss_hot ff_hot

build/records/runs.done: netlist layout $(PYTHON)
	rm -rf build/records
	mkdir -p build/records
	{ git rev-parse --short HEAD; git status --porcelain --untracked-files=no | grep -q . && echo "with local changes"; true; } | paste -sd' ' > build/records/commit.txt
	printf '%s\n' $(RECORD_CORNERS) | xargs -P 4 -I{} sh -c 'signoff sim signoff/vga.toml model --corner {} --samples 0 --out build/records/model-{} > build/records/model-{}.log 2>&1 || { cat build/records/model-{}.log >&2; exit 1; }'
	touch $@

record-gain-law record-noise record-offset: record-%: build/records/runs.done
	$(PYTHON) -m capvega.records $(subst -,_,$*) build/records doc/records/$(subst -,_,$*).md

records: record-gain-law record-noise record-offset
