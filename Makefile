PYTHON ?= python3
CONFIG = signoff/pa_core.toml
export OMP_NUM_THREADS = 1
export PYTHONPATH := $(CURDIR)/src

.PHONY: all views signoff test clean sizing driver-bench

all: views signoff

views:
	$(PYTHON) -m pa_core.views --out build

signoff: views
	signoff run $(CONFIG)

# pytest exits 5 when it collects nothing, which must not read as a pass
test: views
	$(PYTHON) -m pytest -q tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "test: pytest collected no tests"; exit 1; fi; exit $$status
	signoff run $(CONFIG)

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

# DRIVER SIZING AND BENCH
# Not part of CI. The sizing file is committed, so views only need pa_switch here.
CORNER ?= tt

sizing:
	$(PYTHON) -m pa_core.views --out build pa_switch
	$(PYTHON) -m pa_core.measure.gate

driver-bench: views
	$(PYTHON) -m pa_core.measure.driver --corner $(CORNER) --run build/benches/driver_$(CORNER)
