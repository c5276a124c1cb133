# recast-sipm build

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/%.spice)
COSIM    := build/rtl/thr_search_cosim.so
CONFIG   := signoff/channel.toml
CONFIGS  := signoff/core.toml signoff/channel.toml signoff/search.toml
DRAWN    := preamp_ota preamp_feedback trim_buffer
LAYOUTS  := $(DRAWN:%=build/layout/%.gds)
PEX      := $(DRAWN:%=build/pex/%.spice)
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists layout pex rtl model model-fit model-linearity model-train check test test-tcl test-rtl \
        logic reset flow channel signoff crossings threshold-tmode datasheet inl-peak plots results clean

all: netlists layout pex rtl model

netlists: $(NETLISTS)

# netlist one leaf cell as a subcircuit
build/%.spice: xschem/%.sch xschem/%.sym | build
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# Draw each core cell in batch. Magic runs inside build/layout, so that
# whatever else it writes stays there.
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/shapes.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null
	test -s $@

# Extract each drawn cell with its parallel fingers merged, for the benches
pex: $(PEX)

build/pex/%.spice: build/layout/%.gds build/%.spice layout/extract.tcl
	@mkdir -p build/pex
	rm -f $@
	cd build/pex && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract.tcl </dev/null
	test -s $@

# Compile the search logic for d_cosim. vlnggen names its library after the
# first file ending in .v, so the wrapper is copied under that name.
rtl: $(COSIM)

$(COSIM): rtl/thr_search_cosim.sv rtl/thr_search.sv
	rm -rf build/rtl && mkdir -p build/rtl
	cp rtl/thr_search_cosim.sv build/rtl/thr_search_cosim.v
	cd build/rtl && ngspice vlnggen thr_search_cosim.v ../../rtl/thr_search.sv
	test -f $@

# Compile the slow-path model for ngspice's OSDI
model: build/model/slow_path.osdi

build/model/slow_path.osdi: model/slow_path.va
	@mkdir -p build/model
	openvaf $< -o $@
	test -f $@

# the test command: measurement and logic tests, then the whole sign-off of
# every configuration. The configurations run side by side, each into its
# own log, which is printed whole when all have ended; any that fails
# fails the check.
check: all test
	@mkdir -p build/check
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.rc ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/check/$$name.log; \
	  rc=$$(cat build/check/$$name.rc 2>/dev/null || echo missing); \
	  [ "$$rc" = 0 ] || { echo "check: signoff run $$config ended with $$rc"; status=1; }; \
	done; exit $$status

test: test-tcl test-rtl

test-tcl:
	tclsh tests/all.tcl

test-rtl: logic reset

# The search logic's bench around the fast-path model, and its reset test.
# Each prints its count, which must be 0 here.
logic: | build
	tclsh benches/rtl.tcl logic > build/logic.log || { cat build/logic.log; exit 1; }
	grep -v '^FAIL' build/logic.log | tail -12
	@grep -qx 'failures = 0' build/logic.log || { grep '^FAIL' build/logic.log; exit 1; }

reset: | build
	tclsh benches/rtl.tcl reset > build/reset.log || { cat build/reset.log; exit 1; }
	tail -4 build/reset.log
	@grep -qx 'unknowns = 0' build/reset.log || { cat build/reset.log; exit 1; }

# The search logic through OpenROAD-flow-scripts into build/flow, a few
# minutes on two cores
flow:
	bash flow/run.sh

# The channel at the typical corner: start-up, threshold search and pulses.
# The figures that a user reads are printed at the end, and a picture of the
# run is drawn beside its log.
CHANNEL_RUN := build/channel/spec/channel/tt

channel: all
	@echo "channel: two ngspice runs of the whole channel at tt (from the supply ramp to 7.5 us after DONE, then 3 us settled for its power), about 9 minutes on one core"
	rm -rf build/channel
	signoff sim $(CONFIG) channel --corner tt --out build/channel
	@grep '^channel:' $(CHANNEL_RUN)/post.log
	command -v gnuplot >/dev/null || DEBIAN_FRONTEND=noninteractive apt-get install -y -q gnuplot-nox
	gnuplot -e "run='$(CHANNEL_RUN)/channel.txt'" -e "out='$(CHANNEL_RUN)/channel.png'" \
	  -e "vdd=1.8" -e "done=$$(sed -n 's/^channel: DONE at \([0-9.]*\) us.*/\1/p' $(CHANNEL_RUN)/post.log)" \
	  benches/post/channel.gp
	@echo "channel: log $(CHANNEL_RUN)/post.log, picture $(CHANNEL_RUN)/channel.png"

signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# Run each block's shortest bench once at the crossings of the supply,
# temperature and passive ranges, outside CI. The figures land in
# build/crossings/spec/table.md and feed doc/crossings.rst.
CROSSINGS := ff_low_supply,ss_hot,ss_passives_low,ff_passives_high

crossings: all
	signoff sim crossings/crossings.toml startup stability stability_peak trim gain walk noise threshold \
	  --corner $(CROSSINGS) --samples 0 --out build/crossings

# The threshold search and bisection with TMODE high over the eight mismatch
# samples at tt, outside CI, on JOBS cores. The figures land in
# build/threshold-tmode.
JOBS ?= 2

threshold-tmode: all
	signoff sim $(CONFIG) threshold_tmode --corner tt --samples 8 -j $(JOBS) --out build/threshold-tmode

# Long records on the slow-path model, outside CI. The model's parameters are
# fitted first by the bench model at each corner, into build/model-fit.
MODEL_CORNERS := tt,ss_cold,ff_hot

model-fit: all
	rm -rf build/model-fit
	signoff sim $(CONFIG) model --corner $(MODEL_CORNERS) --out build/model-fit
	for corner in $$(echo $(MODEL_CORNERS) | tr , ' '); do \
	  test -f build/model-fit/spec/model/$$corner/slow_path_model.spice || { echo "no model fit at $$corner"; exit 1; }; \
	done

model-linearity: model-fit
	tclsh benches/model_records.tcl linearity build/model-fit/spec/model build/model-linearity

model-train: model-fit
	tclsh benches/model_records.tcl train build/model-fit/spec/model build/model-train

# Datasheet figures beyond the specification's rows, outside CI: fast-path
# noise, high-gain range, power-up and standby, slow pulses, and trigger
# latency and jitter at the three corners, then the DC current from the SiPM
# at ss_cold.
datasheet: all
	signoff sim datasheet/datasheet.toml fast_noise hg_range power_up pulses trigger \
	  --corner tt,ss_cold,ff_hot --samples 0 --out build/datasheet
	signoff sim datasheet/datasheet.toml dark_current --corner ss_cold --samples 0 \
	  --out build/datasheet-dark
	signoff sim datasheet/datasheet.toml noise_sources --corner tt --samples 0 \
	  --out build/datasheet-noise

# Low-gain INL in every PEAK setting at the three corners, outside CI. The
# figures feed doc/peaking.rst.
inl-peak: all
	signoff sim datasheet/datasheet.toml inl_peak --corner tt,ss_cold,ff_hot --samples 0 \
	  --out build/inl-peak

# The datasheet's plots, from the last sign-off run of the channel and the
# datasheet run. gnuplot comes from Debian's packages.
SIGNOFF_SPEC := build/signoff/channel/spec
PLOTS        := pulses linearity trim threshold noise

plots:
	command -v gnuplot >/dev/null || DEBIAN_FRONTEND=noninteractive apt-get install -y -q gnuplot-nox
	tclsh doc/plots/data.tcl $(SIGNOFF_SPEC) build/datasheet/spec build/plots
	for plot in $(PLOTS); do \
	  gnuplot -e "run='$(SIGNOFF_SPEC)'" -e "data='build/plots'" -e "out='doc/plots'" doc/plots/$$plot.gp || exit 1; \
	done
	$(PYTHON_EXE) doc/plots/core.py build/layout doc/plots/core.png

# The datasheet's tables of results, from the last sign-off runs of the
# channel and of the search with noise. Name the commit that the runs were
# made on, and the folder that holds them if not build/signoff:
# make results COMMIT=... [RUNS=...]
RUNS ?= build/signoff

results:
	test -n "$(COMMIT)" || { echo "results: give COMMIT, the commit of the sign-off run"; exit 1; }
	tclsh doc/results.tcl $(RUNS)/channel $(COMMIT) signoff/channel.limits.toml doc/results.rst \
	  signoff/channel.toml doc/results_own.rst
	tclsh doc/results.tcl $(RUNS)/search $(COMMIT) signoff/search.toml doc/results_search.rst

build:
	mkdir -p build

clean:
	rm -rf build
