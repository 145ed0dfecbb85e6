# Cinsar build and test targets

# Python packages live in build/venv, because a stock Debian python3 refuses pip (externally managed).
# Its bin goes first on PATH for every recipe, so the benches that signoff runs as python3 get it too.
VENV := $(CURDIR)/build/venv
export PATH := $(VENV)/bin:$(PATH)

PYTHON ?= python3
IVERILOG ?= iverilog
SIGNOFF ?= signoff

comma := ,
space := $(subst ,, )

RTL_SOURCES := $(wildcard rtl/*.sv)
RTL_BUILD := build/rtl
CONVERT_LOG := build/signoff/cinsar.sim.convert/spec/convert/tt

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps rtl cdac generated sizing layout layout-plot layout-offset trim-shift kick converter-offset track-step-below short-timing shorted-decision track-offset trim-transfer crossings convergence flow model-records track-spectrum rtl-test pytest convert signoff test

all: rtl generated

# Python packages the benches, tests and layout scripts import; the cinsar package itself runs from the checkout
deps:
	test -x $(VENV)/bin/pip || python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check numpy pytest gdstk

# Logic for d_cosim
rtl: $(RTL_BUILD)/cinsar_logic.vvp

$(RTL_BUILD)/cinsar_logic.vvp: $(RTL_SOURCES)
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s cinsar_logic -o $@ $(RTL_SOURCES)

# Generated netlists and tables
# signoff compares build/generated with the committed copies.
cdac:
	$(PYTHON) cells/gen_cdac.py

generated:
	$(PYTHON) cells/gen_cdac.py build/generated/cdac.spice
	$(PYTHON) cells/gen_trim_array.py build/generated/trim_array.spice

sizing:
	$(PYTHON) sizing/sweep.py

# Comparator layout (gdstk, which deps installs), and its picture (KLayout's Python)
layout: deps
	$(PYTHON) layout/comparator.py

layout-plot: layout
	$${PYTHON_EXE:-python3} plots/comparator_layout.py

# Trip point of the extracted comparator at ss_cold and ss_hot, every trim unit on (a few minutes, not in CI)
layout-offset: layout
	$(SIGNOFF) extract signoff/comparator.toml comparator
	$(PYTHON) records/layout_offset.py ss_cold ss_hot

# Controller through the stock ORFS flow into build/flow, routed, with its GDS (about 90 CPU seconds)
flow:
	$(PYTHON) flow/run_flow.py

# Logic testbench and co-simulation bit order
rtl-test: rtl
	$(PYTHON) -m pytest -q tests/test_logic_*.py

pytest: rtl
	$(PYTHON) -m pytest -q tests

# Main job: the eight DC inputs at tt, codes and code error
# signoff sim exits non-zero when a row of the bench misses, so the printed codes decide here.
# The bench simulates the extracted comparator, so the layout is drawn first.
convert: deps rtl generated layout
	-$(SIGNOFF) sim signoff/cinsar.toml convert --corner tt
	@grep -q "^code_error_lsb = " $(CONVERT_LOG)/post.log
	@cat $(CONVERT_LOG)/post.log

# TRIM = 0, +31 and -32 through the whole converter against the trim trials, outside CI
# Each corner takes about 20 CPU minutes.
trim-shift: rtl generated layout
	$(SIGNOFF) sim records/trim_shift.toml trim_shift --corner ss_cold,ff_hot -j 2 --out build/trim_shift

# Top-plate kick at every comparator edge of the convert deck against the trim trials, outside CI
# Each corner takes about 11 CPU minutes, and the trim trials' trip point about 1 more.
KICK_OUT := build/kick/spec/kick

kick: rtl generated layout
	$(SIGNOFF) extract signoff/cinsar.toml comparator
	$(SIGNOFF) sim records/kick.toml kick --corner ff_hot,tt -j 2 --out build/kick
	@for corner in ff_hot tt; do echo "== $$corner"; cat $(KICK_OUT)/$$corner/command.log; done

# The converter's zero-input transition with the production trim code against the trim residual, outside CI
# Eight samples at tt and at ff_hot, each about 6.5 CPU minutes on 376f46c, three at a time unless OFFSET_JOBS says more.
OFFSET_JOBS ?= 3

converter-offset: rtl generated layout
	$(SIGNOFF) sim records/converter_offset.toml converter_offset --corner tt,ff_hot --samples 8 -j $(OFFSET_JOBS) --out build/converter_offset
	$(PYTHON) records/converter_offset_table.py build/converter_offset --corner tt,ff_hot --samples 8

# Tracking mode from two codes below the search's code, the CI samples at tt and ff_hot, outside CI
# Each sample takes 5 to 7 CPU minutes.
track-step-below: rtl generated layout
	$(SIGNOFF) sim records/track_mode.toml track_step_below --corner tt,ff_hot --samples 2 -j 2 --out build/track_step_below

# Plate short against the sampling switches on the convert deck at ss_cold and ff_hot, outside CI
# Each corner takes about 4.5 CPU minutes.
short-timing: rtl generated layout
	$(SIGNOFF) sim records/track_mode.toml short_timing --corner ss_cold,ff_hot -j 2 --out build/short_timing

# Plates, sampling gates and comparator nodes around the MSB and shorted decisions of a zero-input conversion at
# the search's code, eight samples at tt and ff_hot, outside CI (about 4 CPU minutes a sample, 16 minutes on 4 cores)
shorted-decision: rtl generated layout
	$(SIGNOFF) sim records/track_mode.toml shorted_decision --corner tt,ff_hot --samples 8 -j 4 --out build/shorted_decision

# The converter's zero-input transition at the production code with TRACK low and with the loop running, on the
# unmismatched converter at tt and ff_hot, outside CI (about 14 CPU minutes a corner, two converters at once)
track-offset: rtl generated layout
	$(SIGNOFF) sim records/track_mode.toml track_offset --corner tt,ff_hot -j 2 --out build/track_offset

# Shortest bench of each block at the crossings of the specification's ranges, outside CI
# It takes about 49 CPU minutes, two crossings at a time, and writes build/crossings/crossings.md.
# CROSSINGS_OPTIONS passes a subset to the script, e.g. "--crossings sf fs" for the process skews alone.
CROSSINGS_OPTIONS ?=

crossings: rtl generated layout
	$(PYTHON) records/crossings.py $(CROSSINGS_OPTIONS)

# Trim trials against half their step and a tenth of their reltol, eight ff_hot samples (not in CI)
convergence: deps layout
	$(SIGNOFF) extract signoff/cinsar.toml comparator
	$(PYTHON) records/convergence.py

# Trip point at every trim code of eight samples at ff_hot and ss_hot, on the extracted comparator (not in CI)
# The PNGs in doc/img came from runs that doc/trim_transfer.rst names; give a new run another image.
TRANSFER_IMAGE ?= build/trim_transfer/trim_transfer.png

trim-transfer: deps layout
	$(SIGNOFF) extract signoff/cinsar.toml comparator
	$(PYTHON) records/trim_transfer.py
	$(PYTHON) plots/transfer.py $(TRANSFER_IMAGE)

# Code density over 2^16 conversions and a 16,384-point spectrum on the model, with the block runs of
# sndr sample 1 at each of MODEL_CORNERS (about 3 CPU minutes a corner, not in CI); results in build/model_records
MODEL_CORNERS ?= ss_cold ss_hot

model-records: deps rtl generated layout
	$(SIGNOFF) sim signoff/cinsar.toml sndr --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) --samples 2 -j 2 --out build/model_records/sndr
	for corner in $(MODEL_CORNERS); do $(PYTHON) records/model_records.py build/model_records/sndr/spec/sndr/$${corner}_sample_1 || exit 1; done

# Model spectrum with the tracking loop on against the production code held, from the block runs of sndr
# samples 1 and 2 at each of TRACK_CORNERS (about 4 CPU minutes a corner, not in CI); results in build/track_spectrum
TRACK_CORNERS ?= tt ff_hot

track-spectrum: deps rtl generated layout
	$(SIGNOFF) sim signoff/cinsar.toml sndr --corner $(subst $(space),$(comma),$(TRACK_CORNERS)) --samples 2 -j 2 --out build/track_spectrum/sndr
	for corner in $(TRACK_CORNERS); do for sample in 1 2; do $(PYTHON) records/track_spectrum.py build/track_spectrum/sndr/spec/sndr/$${corner}_sample_$$sample || exit 1; done; done

signoff: rtl generated layout
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# Everything CI runs
test: deps rtl generated layout
	@status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status
