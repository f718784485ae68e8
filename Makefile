# Makefile - channel tests, benches and sign-off
PYTHON  ?= /usr/bin/python3
VENV    := .venv
CONFIG  := signoff/channel.toml
BENCH   ?= record
CORNER  ?= tt
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all venv pytest signoff test bench clean layout extracted plot crossings logic flow records records-fit records-step records-spikes

all: test

$(VENV)/bin/python: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/bin/python

pytest: venv
	$(VENV)/bin/python -m pytest -q tests

# every drawn block, remade on every call so a patched script always counts
DRAWN := $(sort $(basename $(notdir $(filter-out layout/plot.py,$(wildcard layout/*.py)))))

layout:
	mkdir -p build/gds
	for block in $(DRAWN); do \
	    $(KLAYOUT) -r layout/$$block.py -rd output=build/gds/$$block.gds || exit 1; \
	done

# Magic's netlist of every drawn block with the fingers of each device joined, which
# the channel benches simulate (extract/merge.py says why)
extracted: venv layout
	mkdir -p build/extracted
	for block in $(DRAWN); do \
	    signoff extract signoff/$$block.toml > /dev/null || exit 1; \
	    $(VENV)/bin/python -m extract.merge build/extracted/$$block.spice build/extracted/$${block}_merged.spice || exit 1; \
	done

plot: layout
	for block in $(DRAWN); do \
	    $(KLAYOUT) -r layout/plot.py -rd gds=build/gds/$$block.gds -rd output=doc/$${block}_layout.png || exit 1; \
	done

# each block's shortest bench at the crossings of the specification's ranges,
# outside CI; every result, failures too, lands in build/crossings
CROSSINGS        := ss_hivdd_cold,ff_lovdd_hot,ss_fastpass,ff_slowpass
CROSSING_BENCHES := power bpswing tuning stability noise psrr startup settle gain

crossings: venv layout
	mkdir -p build/crossings
	status=0; for bench in $(CROSSING_BENCHES); do \
	    signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) \
	        --out build/crossings/$$bench > build/crossings/$$bench.log 2>&1 || status=1; \
	    grep -E "^$$bench |^row " build/crossings/$$bench.log; \
	done; exit $$status

# column sequencer benches in Icarus, logs in build/logic
logic:
	sh rtl/logic.sh

# column sequencer through the stock flow, work in build/flow
flow:
	sh flow/run.sh

# long records on the model fitted at tt, outside CI
records: records-step records-spikes

records-fit: venv layout
	signoff sim $(CONFIG) model --corner tt -j 1 --out build/records/fit

records-step: records-fit
	$(VENV)/bin/python -m model.records build/records/fit/spec/model/tt/channel.model build/records/step step

records-spikes: records-fit
	$(VENV)/bin/python -m model.records build/records/fit/spec/model/tt/channel.model build/records/spikes spikes

# column sequencer for the record bench
COSIM := build/colseq_record.vvp

$(COSIM): benches/colseq_record.sv rtl/colseq.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ -s colseq_record $^

# one bench at one corner while designing
bench: venv extracted $(COSIM)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: venv extracted $(COSIM)
	signoff run $(CONFIG)

# the project's test command: measurements, then the whole sign-off, the
# drawn blocks alone first and the channel last
BLOCK_CONFIGS := $(addprefix signoff/,$(addsuffix .toml,$(DRAWN)))

test: pytest extracted $(COSIM)
	@echo "---- signoff/pending ----"
	@cat signoff/pending
	status=0; for config in $(BLOCK_CONFIGS); do signoff run $$config || status=1; done; \
	signoff run $(CONFIG) || status=1; exit $$status

clean:
	rm -rf build spec
