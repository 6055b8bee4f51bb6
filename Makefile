# ==============================================================================
# Makefile   Whexa builds, benches and tests
# ==============================================================================
PYTHON  ?= python3
CONFIG  := signoff/whexa.toml
CORNER  ?= tt

.PHONY: all setup loop loop-behavioural plots test pytest signoff clean

all: setup loop

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

# ------------------------------------------------------------------ main job
# Closed loop on transistors at one corner, with the sign-off table it leaves
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)
	cat build/signoff/whexa.sim.loop/spec/table.md

# Development only: every block that has a stand-in in benches/behavioural
loop-behavioural:
	WHEXA_CORNER=$(CORNER) $(PYTHON) benches/loop.py --behavioural all

# Lock transient from the last loop run at CORNER (make loop first)
plots:
	MPLCONFIGDIR=build/matplotlib $(PYTHON) doc/plots/lock_transient.py \
		build/signoff/whexa.sim.loop/spec/loop/$(CORNER) doc/img/lock_transient.png \
		"loop bench, transistors (schematic), $(CORNER)"

# ------------------------------------------------------------------ tests
test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
