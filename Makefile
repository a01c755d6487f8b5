# isophase

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= typical

.PHONY: all rtl sizing convert sim test pytest signoff pending clean

all: rtl sizing convert

# decoder for co-simulation
rtl: build/rtl/decoder.vvp

build/rtl/decoder.vvp: rtl/decoder.sv rtl/decoder_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s decoder_cosim -o $@ rtl/decoder.sv rtl/decoder_cosim.sv

# sizing table
sizing:
	$(PYTHON) -m isophase.sizing

# main job: conversion at one corner
convert: rtl
	signoff sim signoff/isophase.toml convert --corner $(CORNER)

# one bench at one corner, for example make sim BENCH=tuning CORNER=slow_cold
sim: rtl
	signoff sim signoff/isophase.toml $(BENCH) --corner $(CORNER)

# tests and sign-off
test: rtl pytest signoff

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
