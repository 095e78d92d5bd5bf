# DANSAR build, tests and sign-off

PYTHON ?= python3
# the kit's tools install a Python with the klayout module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
JOBS   ?= $(shell nproc)

.PHONY: all deps rtl draw layout test demo signoff crossed dither model-held plots clean

all: rtl

# Python packages the tests and benches import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

rtl:
	$(MAKE) -C rtl cosim

# Drawn leaves for sign-off, written to build/layout. The unit devices of ci_bias and of the
# ci-cell groups are merged into multiplied instances for the benches (build/extracted).
MERGED_CELLS := ci_bias ci_array
draw:
	$(LAYOUT_PYTHON) layout/core.py

layout: draw
	signoff extract layout/extract.toml $(MERGED_CELLS)
	for cell in $(MERGED_CELLS); do \
		$(PYTHON) layout/merge.py build/extracted/$$cell.spice build/extracted/$${cell}_merged.spice || exit 1; \
	done

test: rtl
	$(MAKE) -C rtl test
	$(PYTHON) -m pytest -q

# Three conversions of the schematic at the typical corner, a few minutes
demo: rtl
	$(PYTHON) dansar/demo.py

signoff: rtl layout
	signoff run signoff/dansar.toml -j $(JOBS)

# Dithered ripple rows at tt, outside CI
dither: rtl layout
	signoff sim benches/dither.toml dither --corner tt

# Block benches at the corners of benches/crossed.toml, outside CI (make -j crossed).
# One bench runs its corners in turn, because a run empties the bench's folder first.
CROSSED_BENCHES := sampler comparator_check comparator_noise startup ci_packet
CROSSED_CORNERS := ss_hot ff_cold_low ff_hot_low ss_cold_rc_low ff_hot_rc_high

crossed: $(CROSSED_BENCHES:%=build/crossed/%.log)
	grep -h "^row" $^

build/crossed/%.log: rtl
	mkdir -p build/crossed
	for corner in $(CROSSED_CORNERS); do \
	    signoff sim benches/crossed.toml $* --corner $$corner --samples 0 || true; \
	done > $@.part 2>&1
	mv $@.part $@

# Trim at 27 C and 1.8 V held over temperature and supply, on the model, outside CI (about
# 16 minutes). It reuses the header and netlist of a tt run of the model bench.
HELD_RUN := $(CURDIR)/build/signoff/dansar.sim.model/spec/model/tt
model-held: rtl layout
	signoff sim signoff/dansar.toml model --corner tt
	MODEL_HELD=1 SIGNOFF_DIR=$(HELD_RUN) SIGNOFF_HEADER=$(HELD_RUN)/header.spice \
	    SIGNOFF_NETLIST=$(HELD_RUN)/cells.spice SIGNOFF_VREF=1.0 SIGNOFF_VDD=1.8 SIGNOFF_TEMP=27 \
	    $(PYTHON) benches/model.py

# Datasheet plots from the last signoff run of signoff/dansar.toml
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py build/signoff/dansar

clean:
	rm -rf build
