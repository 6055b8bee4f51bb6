# ==============================================================================
# Makefile   Whexa builds, benches and tests
# ==============================================================================
PYTHON  ?= python3
CONFIG  := signoff/whexa.toml
CORNER  ?= tt

.PHONY: all setup layout loop loop-whole loop-behavioural flow plots tables crossings dead-zone test pytest signoff clean

all: setup loop

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

# ------------------------------------------------------------------ layout
# Drawn detector, pump and ring. The GDS and netlists are built here and
# never committed. Magic's netlist gives each finger its own instance, so the
# benches simulate a copy with parallel fingers merged.
DRAWN := pfd cp vco

layout:
	$(PYTHON) layout/pfd.py
	$(PYTHON) layout/cp.py
	$(PYTHON) layout/vco.py
	signoff extract layout/extract.toml $(DRAWN)
	@mkdir -p build/pex
	for cell in $(DRAWN); do $(PYTHON) layout/reduce.py build/extracted/$$cell.spice build/pex/$$cell.spice || exit 1; done

# ------------------------------------------------------------------ main job
# Closed loop on transistors at one corner. The table is printed whatever the
# verdict, and the last line names the rows that are not met.
LOOP_OUT := build/signoff/loop-$(CORNER)

loop: layout
	@status=0; signoff sim $(CONFIG) loop --corner $(CORNER) --out $(LOOP_OUT) || status=$$?; \
	test -f $(LOOP_OUT)/spec/table.md || { echo "loop: no table in $(LOOP_OUT)"; exit 1; }; \
	cat $(LOOP_OUT)/spec/table.md; echo; \
	unmet=$$(awk -F'|' 'NR > 2 && $$9 !~ /^ *met( |$$)/ { gsub(/^ +| +$$/, "", $$2); printf "%s%s", sep, $$2; sep = "; " }' \
		$(LOOP_OUT)/spec/table.md); \
	if [ -n "$$unmet" ]; then echo "loop at $(CORNER): NOT MET: $$unmet"; exit 1; fi; \
	if [ $$status -ne 0 ]; then echo "loop at $(CORNER): signoff sim exited with $$status"; exit $$status; fi; \
	echo "loop at $(CORNER): every row met"

# Development only: the whole loop on transistors over 73 compared cycles, in
# place of the settling run and the short transistor run (29 minutes at tt
# alone on the bank of commit 19dc713)
loop-whole: layout
	WHEXA_CORNER=$(CORNER) $(PYTHON) benches/loop.py --whole

# Development only: every block that has a stand-in in benches/behavioural
loop-behavioural:
	WHEXA_CORNER=$(CORNER) $(PYTHON) benches/loop.py --whole --behavioural all

# Lock transient from the last loop run at CORNER (make loop first), and
# tuning curves from the last whole sign-off run (make test first)
plots:
	MPLCONFIGDIR=build/matplotlib $(PYTHON) doc/plots/lock_transient.py \
		$(LOOP_OUT)/spec/loop/$(CORNER) doc/img/lock_transient.png \
		"loop bench, settling run (extracted detector and pump, fitted oscillator and dividers), $(CORNER)"
	MPLCONFIGDIR=build/matplotlib $(PYTHON) doc/plots/tuning_curves.py doc/img/tuning_curves.png \
		"bands bench, signoff run at each corner, extracted ring and pump" \
		build/signoff/whexa/spec/bands/tt build/signoff/whexa/spec/bands/ss \
		build/signoff/whexa/spec/bands/ff
	$(PYTHON) doc/plots/logic_layout.py build/signoff/whexa/spec/flow/tt doc/img/logic_layout.png

# ------------------------------------------------------------------ tables
# The README's result tables and the datasheet's bench times from the last
# whole sign-off run (make test first)
tables:
	$(PYTHON) doc/tables.py --run build/signoff --document README.md --times doc/datasheet.md

# ------------------------------------------------------------------ flow
# The control logic through the OpenROAD flow, outside sign-off
flow:
	signoff sim $(CONFIG) flow --corner tt --out build/dev/flow-sim

# ------------------------------------------------------------------ crossings
# Each block's shortest bench once at every crossing, outside sign-off, on
# the extracted detector, pump and ring as in sign-off. Logs and a summary land in
# build/crossings; failures are listed, not hidden.
CROSSINGS      := ss_cold ff_hot tt_rc_high tt_rc_low
BLOCK_BENCHES  := bands pfdcp hold divider
CROSSING_CORES ?= 6

crossings: layout
	@mkdir -p build/crossings
	@for crossing in $(CROSSINGS); do for bench in $(BLOCK_BENCHES); do echo "$$crossing $$bench"; done; done | \
	xargs -P $(CROSSING_CORES) -L 1 sh -c 'WHEXA_CORNER=$$0 $(PYTHON) benches/$$1.py \
		> build/crossings/$$0.$$1.log 2>&1 && echo "$$0 $$1 ran" || echo "$$0 $$1 FAILED"' \
		| sort | tee build/crossings/summary.txt

# ------------------------------------------------------------------ dead zone
# Pump charge against the width of a pulse driven onto node x of each
# detector channel, outside sign-off, on the extracted detector and pump.
# Logs and the summary land in build/dead-zone, the plot in doc/img.
DEAD_ZONE_CORNERS := tt ss ff

dead-zone: layout
	@mkdir -p build/dead-zone
	@for corner in $(DEAD_ZONE_CORNERS); do echo "dead zone at $$corner"; \
		WHEXA_CORNER=$$corner $(PYTHON) benches/deadzone.py --jobs 2 > build/dead-zone/$$corner.log || exit 1; done
	$(PYTHON) benches/deadzone.py --table build/dead-zone | tee build/dead-zone/table.md
	MPLCONFIGDIR=build/matplotlib $(PYTHON) doc/plots/dead_zone.py build/dead-zone doc/img/dead_zone.png \
		"development run of make dead-zone, extracted detector and pump"

# ------------------------------------------------------------------ tests
test: setup layout pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration is run, and the target fails if any of them does. The
# drawn detector and pump and the drawn ring are held to the release bars. The
# synthesiser is not, because ring_start is still open (signoff/pending). The
# two short release runs start beside the synthesiser's and share its cores,
# and the output of each is printed once it has ended.
signoff:
	@mkdir -p build/release
	@status=0; \
	signoff run --release signoff/pfdcp.toml > build/release/pfdcp.log 2>&1 & pfdcp=$$!; \
	signoff run --release signoff/vco.toml > build/release/vco.log 2>&1 & vco=$$!; \
	signoff run signoff/whexa.toml || status=1; \
	wait $$pfdcp || status=1; cat build/release/pfdcp.log; \
	wait $$vco || status=1; cat build/release/vco.log; \
	exit $$status

clean:
	rm -rf build
