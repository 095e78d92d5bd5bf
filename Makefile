# DANSAR build, tests and sign-off

PYTHON ?= python3
JOBS   ?= $(shell nproc)

.PHONY: all deps rtl test demo signoff clean

all: rtl

# Python packages the tests and benches import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

rtl:
	$(MAKE) -C rtl cosim

test: rtl
	$(MAKE) -C rtl test
	$(PYTHON) -m pytest -q

# Three conversions of the schematic at the typical corner, a few minutes
demo: rtl
	$(PYTHON) dansar/demo.py

signoff: rtl
	signoff run signoff/dansar.toml -j $(JOBS)

clean:
	rm -rf build
