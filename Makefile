PYTHON ?= python3
CONFIGS = signoff/pa_core.toml signoff/primitives.toml
CONFIG = signoff/pa_core.toml
export OMP_NUM_THREADS = 1
export PYTHONPATH := $(CURDIR)/src

# PYTHON PACKAGES
# pip runs only when an import fails, and the imports are tried again after it. The kit's PCells need psutil
# under plain klayout.db, where its fallback calls a logger that only the KLayout application has.
PACKAGES = numpy scipy pint klayout pytest psutil
IMPORTS = import numpy, scipy, pint, klayout.db, pytest, psutil

.PHONY: all packages views primitives currents signoff test clean refine sizing driver-sizing driver-bench \
	driver-bench-extracted bias-design bias-bench assembled

all: views primitives currents signoff

packages:
	@$(PYTHON) -c "$(IMPORTS)" 2>/dev/null || { \
		echo "packages: installing $(PACKAGES)"; \
		PIP_ROOT_USER_ACTION=ignore $(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check \
			$(PACKAGES) || { echo "packages: pip install $(PACKAGES) failed" >&2; exit 1; }; \
		$(PYTHON) -c "$(IMPORTS)" || { echo "packages: still missing after pip install" >&2; exit 1; }; }

views: packages
	$(PYTHON) -m pa_core.views --out build

primitives: packages
	$(PYTHON) -m sg13prims.catalog --out build/primitives

# CURRENT DENSITY OF PA_SWITCH
# Every finger of the extracted switch is metered in one transient, and the own check follows those currents
# through the drawn layout. CI runs ff_cold, where the currents are largest, and the fault drain_strap_narrow
# reads its file.
CURRENT_CORNER ?= ff_cold
CURRENTS = build/currents/pa_switch_$(CURRENT_CORNER).json
SWITCH_RECORDS = build/signoff/pa_core.extract.pa_switch/cells/pa_switch/rc/flat.res.ext

currents: views
	signoff extract $(CONFIG) pa_switch pa_driver
	$(PYTHON) -m pa_core.measure.currents build/extracted/pa_switch.spice --positions $(SWITCH_RECORDS) \
		--driver build/extracted/pa_driver.spice --corner $(CURRENT_CORNER) --run build/benches/currents_$(CURRENT_CORNER) \
		--out $(CURRENTS)
	$(PYTHON) -m sg13prims.checks current_density build/gds/pa_switch.gds $(CURRENTS)

# Every configuration runs, and a SIGNOFF FAIL or ERROR of any of them fails the target.
RUN_SIGNOFF = status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

signoff: views primitives currents
	$(RUN_SIGNOFF)

# pytest exits 5 when it collects nothing, which must not read as a pass
test: views primitives currents
	$(PYTHON) -m pytest -q tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "test: pytest collected no tests"; exit 1; fi; exit $$status
	$(RUN_SIGNOFF)

clean:
	rm -rf build

# CHARACTERISATION BENCHES
# Run after signoff run, which empties build/signoff and writes the extracted netlist; not part of CI.
EXTRACTED ?= build/signoff/pa_core/netlists/pa_switch.spice
SCHEMATIC ?= build/spice/pa_switch.spice
BENCH_RUNS ?= build/benches

.PHONY: benches

benches: views
	@test -s $(EXTRACTED) || { echo "benches: no $(EXTRACTED), run make signoff first" >&2; exit 1; }
	mkdir -p $(BENCH_RUNS)
	$(PYTHON) -m pa_core.measure.extracted $(EXTRACTED) --spice-check > $(BENCH_RUNS)/strap.txt
	$(PYTHON) -m pa_core.measure.bench cap $(EXTRACTED) --run $(BENCH_RUNS)/cap_extracted > $(BENCH_RUNS)/cap_extracted.txt
	$(PYTHON) -m pa_core.measure.bench cap $(SCHEMATIC) --run $(BENCH_RUNS)/cap_schematic > $(BENCH_RUNS)/cap_schematic.txt
	$(PYTHON) -m pa_core.measure.bench tran $(EXTRACTED) --run $(BENCH_RUNS)/tran_extracted > $(BENCH_RUNS)/tran_extracted.txt
	$(PYTHON) -m pa_core.measure.bench tran $(SCHEMATIC) --run $(BENCH_RUNS)/tran_schematic > $(BENCH_RUNS)/tran_schematic.txt
	@cd $(BENCH_RUNS) && grep -H . strap.txt cap_*.txt tran_*.txt

# SIZING
# Not part of CI. `sizing` reads the refined point of `refine` and the extracted switch and writes
# src/pa_core/sizing.toml, which the cell builders and the benches read. When it picks other widths or fingers
# than the views hold, it writes the file, stops with status 3, and must be run once more.
# The driver sizing writes its own switch schematic, because the cell builder of pa_switch reads the gate current
# from the driver sizing file.
CORNER ?= tt

# The judge checks the chosen point at the three corners, over the VCAS range of pa_bias and both well
# mismatches, sweeps the VCAS window and writes the point file.
REFINED = --switch-width 800 --cascode-width 500 --coupling 1.15 --upper-length 5 --lower-length 14.82 \
	--tank-l 12 --vcas 2.0

refine: views
	signoff extract $(CONFIG) pa_switch
	$(PYTHON) -m pa_core.refine judge $(REFINED) --window 1.8 2.15 0.01 --table doc/reports/well_chosen.csv \
		--window-table doc/reports/well_window.csv --label chosen --point-out src/pa_core/well_point.toml --jobs 4

sizing: views
	signoff extract $(CONFIG) pa_switch pa_driver pa_bias
	$(PYTHON) -m pa_core.sizing --switch build/extracted/pa_switch.spice --extracted build/extracted

driver-sizing: packages
	$(PYTHON) -m pa_core.measure.gate

driver-bench: views
	$(PYTHON) -m pa_core.measure.driver --corner $(CORNER) --run build/benches/driver_$(CORNER)

# The extracted switch and driver, as signoff extract writes them; one run takes about 9 minutes.
driver-bench-extracted: views
	signoff extract $(CONFIG) pa_switch pa_driver
	$(PYTHON) -m pa_core.measure.driver --corner $(CORNER) --driver build/extracted/pa_driver.spice \
		--switch build/extracted/pa_switch.spice --timeout 3600 --run build/benches/driver_extracted_$(CORNER)

# BIAS DESIGN AND BENCHES
# Not part of CI. The bias design file is committed; the search takes minutes.
BIAS_EXTRACTED = build/extracted/pa_bias.spice

bias-design: packages
	$(PYTHON) -m pa_core.bias_design

bias-bench: views
	signoff extract $(CONFIG) pa_bias
	$(PYTHON) -m pa_core.measure.bias dc build/spice/pa_bias.spice --run build/benches/bias_dc_schematic
	$(PYTHON) -m pa_core.measure.bias dc $(BIAS_EXTRACTED) --run build/benches/bias_dc_extracted
	$(PYTHON) -m pa_core.measure.bias ripple build/spice/pa_bias.spice --switch build/spice/pa_switch.spice \
		--run build/benches/bias_ripple_schematic
	$(PYTHON) -m pa_core.measure.bias ripple $(BIAS_EXTRACTED) --switch build/spice/pa_switch.spice \
		--run build/benches/bias_ripple_extracted

# ASSEMBLED TRANSIENT
# Not part of CI. The extracted driver, switch and bias at one corner, with the switch's cascodes moved into
# their wells in the run folder only. One run takes about 2 minutes.
POINT ?= src/pa_core/sizing.toml

assembled: views
	signoff extract $(CONFIG) pa_driver pa_switch pa_bias
	$(PYTHON) -m pa_core.measure.assembled --corner $(CORNER) --point $(POINT) --run build/benches/assembled_$(CORNER)
