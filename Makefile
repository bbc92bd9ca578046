# Dahwell build, simulation and sign-off
PYTHON ?= python3
CONFIG := signoff/dahwell.toml
RTL := rtl/dahwell_ctrl.sv
COSIM := benches/dahwell_host.sv benches/dahwell_cosim.sv
GENERATED := benches/logic_if.spice benches/macro.inc benches/march.sp benches/checker.sp \
	benches/read.sp benches/reset.sp benches/power.sp benches/waves.sp benches/write.sp benches/disturb.sp \
	benches/march_c.sp benches/patterns/march.txt benches/patterns/march_c.txt
CHAR := $(wildcard char/*.sp)

.PHONY: all cosim generate char sim test pytest signoff pending clean waves march-c sense

all: cosim generate

cosim: build/cosim/macro.vvp

build/cosim/macro.vvp: $(RTL) $(COSIM)
	mkdir -p build/cosim
	iverilog -g2012 -Wall -o $@ -s dahwell_cosim $(RTL) $(COSIM)

generate: $(GENERATED)

$(filter-out benches/write.sp benches/disturb.sp,$(GENERATED)) &: benches/gen_harness.py
	$(PYTHON) benches/gen_harness.py

benches/write.sp benches/disturb.sp &: benches/gen_core.py benches/gen_harness.py
	$(PYTHON) benches/gen_core.py

# gm/ID, capacitance and delay tables behind the device sizes
char: $(CHAR:.sp=.tbl)

char/%.tbl: char/%.sp
	mkdir -p build && ngspice -b $< > build/$(notdir $<).log

sim: all
	signoff sim $(CONFIG) march --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

# the pending list is printed whatever the verdict
signoff: all
	signoff run $(CONFIG); status=$$?; echo "signoff/pending:"; cat signoff/pending; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: all pytest signoff

clean:
	rm -rf build

# waveforms of one write and one read at tt, for the README
waves: all
	signoff sim $(CONFIG) waves --corner tt
	$(PYTHON) doc/plot_waves.py build/signoff/dahwell.sim.waves/spec/waves/tt/waves.txt doc/waves_tt.png

# March C- on a word background at tt and ss_cold, outside CI
march-c: all
	signoff sim $(CONFIG) march_c --corner tt,ss_cold -j 2 --out build/signoff/march_c

# read column offset and VREF margin over 20 mismatch samples at tt and ss_cold
sense: all
	signoff sim $(CONFIG) sense --corner tt,ss_cold --samples 20 -j 2 --out build/signoff/sense
