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

test: views
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

clean:
	rm -rf build
