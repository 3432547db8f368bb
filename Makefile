BENCH ?= function
CORNER ?= tt
CONFIG := signoff/arudriver.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The Python that the benches' measurements and the tests run on. It lives outside the
# repository because signoff copies the repository for every planted fault.
VENV ?= $(or $(XDG_CACHE_HOME),$(HOME)/.cache)/arudriver/venv
PYTHON := $(VENV)/bin/python3
PACKAGES := numpy scipy==1.17.1 pytest psutil klayout==0.30.12 matplotlib==3.11.2
# The stamp names the package list, so a venv made for an older list is made again.
STAMP := $(VENV)/.done-$(shell echo '$(PACKAGES)' | md5sum | cut -c1-8)
export PATH := $(VENV)/bin:$(PATH)

.PHONY: all setup tables cells gds wire-loads plots datasheet-plots sim function blocks model example stress crossings offset300 margins acquisition rejection thd model-check rules test signoff clean

all: test

setup: $(STAMP)

$(STAMP):
	python3 -m venv --clear $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check $(PACKAGES)
	touch $@

# GM/ID TABLES
tables: setup
	$(PYTHON) sizing/gmid.py

# LAYOUT
# Each layout/aru_*.py script draws one leaf cell into build/gds/. The top cell places those drawings, so it
# comes after them, and the macro arudriver_pga places the top cell and aru_gain. Then come the netlists that
# their LVS reads and their LEF abstracts (build/lef/arudriver.lef, build/lef/arudriver_pga.lef).
# A leaf cell's own configuration needs only make cells, which its layout faults use: the tops place the leaf
# cells as drawn, and a faulty leaf can leave a top wire on another net's metal, which the top scripts refuse.
cells: setup
	@mkdir -p build/gds
	for script in $(wildcard layout/aru_*.py); do \
		$(PYTHON) $$script || exit 1; \
	done

gds: cells
	$(PYTHON) layout/arudriver.py
	$(PYTHON) layout/arudriver_pga.py
	$(PYTHON) layout/lvs_netlist.py
	$(PYTHON) layout/lef.py
	$(PYTHON) layout/lef.py --cell arudriver_pga

# The top-level wire loads of spice/arudriver.spice, from the flat extraction of the top cell less its leaf cells',
# and those of spice/arudriver_pga.spice, from the flat extraction of the macro less the top cell's and aru_gain's.
wire-loads: gds
	signoff extract $(CONFIG) aru_bias aru_fold aru_classab aru_cmfb aru_gain aru_ctrl
	signoff extract signoff/arudriver_top.toml arudriver
	signoff extract signoff/arudriver_pga.toml arudriver_pga
	$(PYTHON) layout/wire_loads.py
	$(PYTHON) layout/wire_loads.py --top arudriver_pga --split arudriver_pga_split

plots: gds
	$(PYTHON) layout/cell.py build/gds/aru_fold.gds doc/aru_fold.png
	$(PYTHON) layout/cell.py build/gds/aru_classab.gds doc/aru_classab.png
	$(PYTHON) layout/cell.py build/gds/aru_bias.gds doc/aru_bias.png
	$(PYTHON) layout/cell.py build/gds/aru_cmfb.gds doc/aru_cmfb.png
	$(PYTHON) layout/cell.py build/gds/aru_gain.gds doc/aru_gain.png
	$(PYTHON) layout/cell.py build/gds/aru_ctrl.gds doc/aru_ctrl.png
	$(PYTHON) layout/cell.py build/gds/arudriver.gds doc/arudriver.png
	$(PYTHON) layout/cell.py build/gds/arudriver_pga.gds doc/arudriver_pga.png

# DATASHEET PLOTS
# Drawn from one run of the benches below and from the records of make margins, make offset300 and make rejection.
# The ac, settle and wakeup folders give the loop gain, settling and wake-up plots, and the model bench's folders give
# the noise and loop-load plots, and pga_acquire's the acquisition plot. output_noise runs with them for the datasheet's
# output noise figure.
DATASHEET_RUN := build/datasheet
DATASHEET_SIM := signoff sim $(CONFIG) ac settle wakeup model output_noise pga_acquire --corner tt,ss_cold,ff_hot,fs_cold,sf_hot -j 3 --out $(DATASHEET_RUN)

datasheet-plots: setup gds
	$(DATASHEET_SIM)
	$(PYTHON) doc/plots.py --runs $(DATASHEET_RUN) --command "$(DATASHEET_SIM)" --out doc/datasheet

# ONE BENCH AT ONE CORNER
# signoff simulates the leaf cells from their extractions, so every target that simulates draws them first.
sim: gds
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

function:
	$(MAKE) sim BENCH=function CORNER=tt

# EACH BLOCK ON ITS OWN
blocks: gds
	for bench in block_bias block_fold_cmfb block_classab; do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

# VERILOG-A MODEL
# The model bench compiles its own copy at every corner; this one serves the examples.
model: build/arudriver.osdi

build/arudriver.osdi: model/arudriver.va
	@mkdir -p build
	openvaf $< -o $@

example: model
	ngspice -b model/example.sp
	ngspice -b model/example_pga.sp

# PEAK DEVICE VOLTAGES
stress: gds
	$(PYTHON) bench/stress.py --out doc/stress.txt

# LONG SWEEPS, OUTSIDE CI
# Each writes its record under doc/, failures too, and exits non-zero when a case fails.
crossings: gds
	$(PYTHON) bench/sweeps.py crossings --out doc/crossings.txt

offset300: gds
	$(PYTHON) bench/sweeps.py offset --out doc/offset300.csv

margins: gds
	$(PYTHON) bench/sweeps.py margins --out doc/margins.csv

# Acquisition of arudriver_pga at every gain, corner and mode; CI holds gains 1 and 8 at the slow corners and tt.
acquisition: gds
	$(PYTHON) bench/sweeps.py acquisition --jobs 3 --out doc/acquisition.csv

# PSRR and CMRR, 30 mismatch samples at every corner in both modes, and the tt curves for the datasheet plot.
# SCHEMATIC=1 runs the schematics and draws nothing, for a time when a drawn cell lags its schematic.
SWEEPS ?= build/sweeps

rejection: $(if $(SCHEMATIC),setup,gds)
	$(PYTHON) bench/sweeps.py rejection $(if $(SCHEMATIC),--schematic) --jobs 3 --work $(SWEEPS) \
		--out doc/rejection.csv --curves doc/rejection_tt.csv

# RECORDS OF THE TRANSISTORS AGAINST THE MODEL, OUTSIDE CI
# Each fits the model at every corner of bench/records.toml and writes its record under doc/, failures too.
thd: gds
	$(PYTHON) model/records.py thd --out doc/thd.csv

model-check: gds
	$(PYTHON) model/records.py model-check --out doc/model_check.txt

# LATCH-UP TIES AND WIDE-METAL SPACING ON EVERY DRAWN CELL
rules: gds
	@cells=$$(ls build/gds/*.gds 2>/dev/null); \
	if [ -z "$$cells" ]; then echo "rules: no GDS in build/gds" >&2; exit 1; fi; \
	$(PYTHON) layout/rules.py $$cells

# TESTS AND THE WHOLE SIGN-OFF
# Every configuration must end SIGNOFF PASS or SIGNOFF OPEN; the pending list is printed either way.
# The models configuration takes most of the time, so the others run beside it, one after another, and
# every log is printed once all have ended. The tests and the rule script run first in that second chain.
test: setup gds
	@mkdir -p build/test; rm -f build/test/*.log build/test/*.status; status=0; \
	( $(PYTHON) -m pytest -q tests > build/test/pytest.log 2>&1; echo $$? > build/test/pytest.status; \
	  $(MAKE) --no-print-directory rules > build/test/rules.log 2>&1; echo $$? > build/test/rules.status; \
	  for config in $(filter-out $(CONFIG),$(CONFIGS)); do \
		signoff run $$config > build/test/$$(basename $$config .toml).log 2>&1; \
	done ) & others=$$!; \
	signoff run $(CONFIG) > build/test/$$(basename $(CONFIG) .toml).log 2>&1; \
	wait $$others; \
	for check in pytest rules; do \
		cat build/test/$$check.log; \
		if [ "$$(cat build/test/$$check.status 2>/dev/null)" != 0 ]; then echo "$$check failed"; status=1; fi; \
	done; \
	for config in $(CONFIGS); do \
		log=build/test/$$(basename $$config .toml).log; \
		cat $$log; \
		verdict=$$(tail -n 1 $$log); \
		case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "$$config: $$verdict"; status=1 ;; esac; \
	done; \
	echo; echo "PENDING (signoff/pending)"; cat signoff/pending; \
	exit $$status

signoff: gds
	signoff run $(CONFIG)

clean:
	rm -rf build
