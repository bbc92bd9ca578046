# Dahwell build, simulation and sign-off
PYTHON ?= python3
CONFIG := signoff/dahwell.toml
RTL := rtl/dahwell_ctrl.sv
COSIM := benches/dahwell_host.sv benches/dahwell_cosim.sv
GENERATED := benches/logic_if.spice benches/macro.inc benches/march.sp benches/checker.sp \
	benches/read.sp benches/reset.sp benches/waves.sp benches/write.sp benches/disturb.sp \
	benches/powerup.sp benches/stress.sp benches/march_c.sp benches/patterns/march.txt benches/patterns/march_c.txt \
	benches/patterns/read.txt
CHAR := $(filter-out char/flop_energy.sp,$(wildcard char/*.sp))

.PHONY: all cosim generate layout layout-plots char sim test pytest signoff pending clean waves crossings march-c sense retention-words \
	logic flow model pumps corners-plot power-breakdown flop-energy

all: cosim generate layout

cosim: build/cosim/macro.vvp

build/cosim/macro.vvp: $(RTL) $(COSIM)
	mkdir -p build/cosim
	iverilog -g2012 -Wall -o $@ -s dahwell_cosim $(RTL) $(COSIM)

generate: $(GENERATED)

$(filter-out benches/write.sp benches/disturb.sp benches/stress.sp benches/powerup.sp,$(GENERATED)) &: benches/gen_harness.py
	$(PYTHON) benches/gen_harness.py

benches/write.sp benches/disturb.sp benches/stress.sp &: benches/gen_core.py benches/gen_harness.py \
	spice/dahwell_core.spice spice/dahwell_array.spice spice/dahwell_bdc_driver.spice spice/dahwell_wwl_shifter.spice
	$(PYTHON) benches/gen_core.py

benches/powerup.sp: benches/gen_powerup.py benches/gen_core.py benches/gen_harness.py
	$(PYTHON) benches/gen_powerup.py

# controller: self-checking bench and reset test in Icarus, then the stock OpenROAD flow
logic:
	$(PYTHON) benches/logic.py build/logic

# routed gate netlist in build/flow/dahwell_ctrl.v, figures in summary.txt and ports.txt
flow: build/flow/summary.txt

build/flow/summary.txt: $(RTL) flow/config.mk flow/dahwell_ctrl.sdc flow/pre_cts.tcl flow/report.tcl flow/run.sh
	sh flow/run.sh build/flow

# drawn array
layout: build/gds/dahwell_array.gds

build/gds/dahwell_array.gds: layout/dahwell_array.py
	$(PYTHON) layout/dahwell_array.py $@

# pictures of the array and its cell for the docs, through KLayout's Python module
layout-plots: layout
	$${PYTHON_EXE:-python3} layout/plot_layout.py

# gm/ID, capacitance and delay tables behind the device sizes
char: $(CHAR:.sp=.tbl)

# The decks name the kit through this include, so they follow PDK_ROOT.
build/char/kit_tt.spice:
	@test -f "$(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice" || { echo "no SKY130 PDK under PDK_ROOT"; exit 1; }
	mkdir -p build/char
	echo '.lib "$(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice" tt' > $@

char/%.tbl: char/%.sp build/char/kit_tt.spice
	ngspice -b $< > build/char/$(notdir $<).log

sim: all
	@echo "make sim: the march bench at tt, the whole macro on transistors with the logic co-simulated;"
	@echo "it takes 10 to 15 minutes on one core and prints the bit errors at the end."
	signoff sim $(CONFIG) march --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration runs, and the pending list is printed whatever the verdict
signoff: all
	status=0; for config in signoff/dahwell_array.toml $(CONFIG); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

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

# each block's shortest bench at the crossings of the ranges, and the power-up orders; not part of CI
crossings: all
	@echo "make crossings: about 40 CPU minutes, on every core; writes doc/crossings.rst"
	$(PYTHON) benches/crossings.py

# March C- on a word background at tt and ss_cold, outside CI
march-c: all
	signoff sim $(CONFIG) march_c --corner tt,ss_cold -j 2 --out build/signoff/march_c

# read column offset and VREF margin over 20 mismatch samples at tt and ss_cold
sense: all
	signoff sim $(CONFIG) sense --corner tt,ss_cold --samples 20 -j 2 --out build/signoff/sense

# every word's trip point at tt and ss_cold with mismatch, outside CI, for the read margin of
# the retention bench; about 55 CPU minutes a run
retention-words: all
	signoff sim $(CONFIG) retention_words --corner tt,ss_cold --samples 2 --at temp=85 -j 4 \
		--out build/signoff/retention_words

# retention model against the transistor hold at every corner, 85 C, and its plots (needs matplotlib)
model: all
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot,sf_cold,fs_cold -j 2 --out build/signoff/model
	for corner in tt fs_cold; do \
		$(PYTHON) doc/plot_model.py build/signoff/model/spec/model/$${corner}_temp_85/model_plot.txt \
			doc/model_$$corner.png "model, $$corner at 85 C (make model)" || exit 1; done

# Charge per access from the power run, and each rail's highest source impedance, into doc/pumps.rst.
# The written '0' is highest at fs_cold and read access slowest at ss_cold, so each sweep runs
# there alone. A sweep that fails a row still leaves its log, which pumps.py judges.
PUMP_OHMS := 100,1000,3000,10000
PUMPS := build/signoff/pumps

pumps: all
	@echo "make pumps: the power run and 16 sweep runs, about 90 CPU minutes on 2 cores"
	mkdir -p $(PUMPS)
	signoff sim $(CONFIG) power --corner tt -j 1 --out $(PUMPS)/power > $(PUMPS)/power.log 2>&1; cat $(PUMPS)/power.log
	for rail in vbb nvpp; do \
		signoff sim $(CONFIG) write --corner fs_cold --samples 0 --at r$$rail=$(PUMP_OHMS) -j 2 \
			--out $(PUMPS)/write_$$rail > $(PUMPS)/write_$$rail.log 2>&1; cat $(PUMPS)/write_$$rail.log; \
		signoff sim $(CONFIG) read --corner ss_cold --at r$$rail=$(PUMP_OHMS) -j 2 \
			--out $(PUMPS)/read_$$rail > $(PUMPS)/read_$$rail.log 2>&1; cat $(PUMPS)/read_$$rail.log; \
	done
	$(PYTHON) doc/pumps.py --ohms $(PUMP_OHMS) --power $(PUMPS)/power/spec/power/tt/command.log \
		--write-vbb $(PUMPS)/write_vbb.log --write-nvpp $(PUMPS)/write_nvpp.log \
		--read-vbb $(PUMPS)/read_vbb.log --read-nvpp $(PUMPS)/read_nvpp.log --output doc/pumps.rst

# one dfxtp_1 from the kit's GDS, extracted by Magic and clocked at 200 MHz, against the tt Liberty
flop-energy:
	$(PYTHON) char/flop_energy.py

# read access by corner, from the values of the last signoff run of dahwell
corners-plot:
	$(PYTHON) doc/plot_corners.py build/signoff/dahwell/spec/values.csv doc/read_access_corners.png

# The core's power at tt split by block, each on its own VDD branch, into doc/power_breakdown.rst
power-breakdown: all
	signoff sim $(CONFIG) power_breakdown --corner tt --out build/signoff/power_breakdown
	$(PYTHON) doc/power_breakdown.py build/signoff/power_breakdown/spec/power_breakdown/tt/command.log \
		--output doc/power_breakdown.rst
