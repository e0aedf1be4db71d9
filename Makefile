PYTHON ?= python3
CONFIG = signoff/pa_core.toml
export OMP_NUM_THREADS = 1
export PYTHONPATH := $(CURDIR)/src

.PHONY: all views signoff test clean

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
