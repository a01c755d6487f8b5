# isophase

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= typical

.PHONY: all rtl sizing convert sim decoding-check fixture-check kv-sweep clear-check test pytest signoff pending clean

all: rtl sizing convert

# decoder for co-simulation and for replay
rtl: build/rtl/decoder.vvp build/rtl/decoder_replay.vvp

build/rtl/decoder.vvp: rtl/decoder.sv rtl/decoder_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s decoder_cosim -o $@ rtl/decoder.sv rtl/decoder_cosim.sv

build/rtl/decoder_replay.vvp: rtl/decoder.sv tb/decoder_replay.sv
	mkdir -p build/rtl
	iverilog -g2012 -s decoder_replay -o $@ rtl/decoder.sv tb/decoder_replay.sv

# sizing table
sizing:
	$(PYTHON) -m isophase.sizing

# main job: conversion at one corner
convert: rtl
	signoff sim signoff/isophase.toml convert --corner $(CORNER)

# one bench at one corner, for example make sim BENCH=tuning CORNER=slow_cold
sim: rtl
	signoff sim signoff/isophase.toml $(BENCH) --corner $(CORNER)

# replayed against co-simulated decoder, each bench at each corner
DECODING_BENCHES ?= convert convert_low_power settling
DECODING_CORNERS ?= typical slow_cold fast_hot
DECODING_OUT ?= build/decoding

build/decoding/%_cosim.sp: bench/%.sp bench/decoder_cosim.sp isophase/replay.py
	$(PYTHON) -m isophase.replay deck $< $@

decoding-check: rtl $(foreach bench,$(DECODING_BENCHES),build/decoding/$(bench)_cosim.sp)
	@mkdir -p $(DECODING_OUT); status=0; pids=""; for bench in $(DECODING_BENCHES); do for corner in $(DECODING_CORNERS); do \
	  echo "decoding-check: $$bench at $$corner"; \
	  signoff sim characterisation/decoding.toml $${bench}_cosim --corner $$corner \
	    --out $(DECODING_OUT)/$${bench}_$$corner > $(DECODING_OUT)/$${bench}_$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	grep -h "compared_clocks" $(DECODING_OUT)/*.log; \
	echo "decoding-check: runs in $(DECODING_OUT), each post.log lists the clocks that differ"; \
	exit $$status

# characterisation outside CI, each run in its own folder under build/
CORNERS ?= typical slow_cold fast_hot
VARIANTS := characterisation/variants.toml

build/variants/%_sampler.sp: bench/%.sp bench/latch_load.sp isophase/decks.py
	$(PYTHON) -m isophase.decks sampler $< $@

build/variants/tuning_sweep.sp: bench/tuning.sp isophase/decks.py
	$(PYTHON) -m isophase.decks levels $< $@

# latch load against the whole held sampler, at every corner and in both ranges
fixture-check: build/variants/rejection_sampler.sp build/variants/tuning_sampler.sp
	@mkdir -p build/fixture; status=0; pids=""; for corner in $(CORNERS); do \
	  for bench in rejection tuning; do \
	    samples=""; [ $$bench = rejection ] && samples="--samples 2"; \
	    signoff sim signoff/isophase.toml $$bench --corner $$corner $$samples \
	      --out build/fixture/$${bench}_load_$$corner > build/fixture/$${bench}_load_$$corner.log 2>&1 & pids="$$pids $$!"; \
	    signoff sim $(VARIANTS) $${bench}_sampler --corner $$corner $$samples \
	      --out build/fixture/$${bench}_sampler_$$corner > build/fixture/$${bench}_sampler_$$corner.log 2>&1 & pids="$$pids $$!"; \
	  done; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(CORNERS); do for bench in rejection tuning; do \
	  echo "$$bench at $$corner, latch load against the whole held sampler"; \
	  $(PYTHON) -m isophase.compare build/fixture/$${bench}_load_$$corner/spec/$$bench \
	    build/fixture/$${bench}_sampler_$$corner/spec/$${bench}_sampler || status=1; \
	done; done; exit $$status

# nine input levels in each range, for the curves and their monotonicity
kv-sweep: build/variants/tuning_sweep.sp
	@mkdir -p build/kv; status=0; pids=""; for corner in $(CORNERS); do \
	  signoff sim $(VARIANTS) tuning_sweep --corner $$corner --out build/kv/$$corner > build/kv/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	grep -h "monotonic\|_min_mhz\|_max_mhz\|_swing_mhz" build/kv/*/spec/tuning_sweep/*/post.log; exit $$status

build/variants/five_edge.sp: bench/three_edge.sp isophase/decks.py
	$(PYTHON) -m isophase.decks five_edges $< $@

# multi-edge clear: the ring alone, then the whole circuit with five edges in ring B
clear-check: rtl build/variants/five_edge.sp
	@mkdir -p build/five_edge; status=0; $(PYTHON) -m isophase.clearing || status=1; pids=""; for corner in $(CORNERS); do \
	  signoff sim $(VARIANTS) five_edge --corner $$corner --out build/five_edge/$$corner > build/five_edge/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	grep -h "one_edge_ns\|code_error_lsb" build/five_edge/*/spec/five_edge/*/post.log; exit $$status

# tests and sign-off
# The unit tests run beside the sign-off, sharing its cores, and their log
# is printed after it.
test: rtl
	@mkdir -p build; \
	$(PYTHON) -m pytest -v -p no:cacheprovider tests > build/pytest.log 2>&1 & tests=$$!; \
	status=0; $(MAKE) --no-print-directory signoff || status=1; \
	wait $$tests || { echo "pytest failed"; status=1; }; \
	echo "pytest, run beside the sign-off:"; cat build/pytest.log; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -v -p no:cacheprovider tests

signoff: rtl
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
