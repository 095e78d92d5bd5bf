# DANSAR build, tests and sign-off

PYTHON ?= python3
JOBS   ?= $(shell nproc)

.PHONY: all deps rtl layout test demo signoff clean

all: rtl

# Python packages the tests and benches import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

rtl:
	$(MAKE) -C rtl cosim

# Drawn leaves for sign-off, written to build/layout
layout:
	$(PYTHON) layout/core.py

test: rtl
	$(MAKE) -C rtl test
	$(PYTHON) -m pytest -q

# Eight quiet and eight rippled conversions of a mid-scale input at the typical corner
demo: rtl
	signoff sim signoff/dansar.toml midscale --corner tt
	@grep -h '^conversion' build/signoff/dansar.sim.midscale/spec/midscale/tt/run.log

signoff: rtl
	signoff run signoff/dansar.toml -j $(JOBS)

clean:
	rm -rf build
