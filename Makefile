SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

CONFIG := signoff/kumex.toml
CORNER ?= tt_0p70v_25c
BUILD := build
XSCHEM_HOME := $(BUILD)/xschem-home

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
MODELS := $(patsubst model/%.va,$(BUILD)/model/%.osdi,$(wildcard model/*.va))
BENCH_MODELS := $(patsubst spice/%.va,$(BUILD)/spice/%.osdi,$(wildcard spice/*.va))

.PHONY: all setup build netlist model rtl test lock lock-across-n tuning drift ring-settling dac-nominal crossings noise model-study tdc-nominal signoff clean

all: build

setup:
	@command -v gnuplot >/dev/null || { apt-get update -qq && apt-get install -y -qq gnuplot-nox >/dev/null; }

build: netlist model rtl

netlist: $(NETLISTS)

# xschem wants a writable ~/.xschem, and CI runs with an empty HOME
$(BUILD)/netlist/%.spice: cells/%.sch $(wildcard cells/%.sym) scripts/netlist.tcl xschemrc
	@mkdir -p $(XSCHEM_HOME)/.xschem $(BUILD)/netlist
	HOME=$(abspath $(XSCHEM_HOME)) tclsh scripts/netlist.tcl $< $(BUILD)/netlist

model: $(MODELS) $(BENCH_MODELS)

$(BUILD)/model/%.osdi: model/%.va
	@mkdir -p $(BUILD)/model
	openvaf $< -o $@

$(BUILD)/spice/%.osdi: spice/%.va
	@mkdir -p $(BUILD)/spice
	openvaf $< -o $@

rtl:
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -s loop_cosim -o $(BUILD)/rtl/loop_cosim.vvp $$(sed 's|^|rtl/|' rtl/files.txt)
	iverilog -g2012 -s kumex_cosim -o $(BUILD)/rtl/kumex_cosim.vvp $$(sed 's|^|rtl/|' rtl/files.txt)
	iverilog -g2012 -s settle_cosim -o $(BUILD)/rtl/settle_cosim.vvp $$(sed 's|^|rtl/|' rtl/files.txt) rtl/settle_cosim.sv

test: setup build
	tclsh tests/run.tcl

# signoff sim prints the bench's output only when it ends, so the bench's
# log, with a line for each finished run, is followed while it runs.
LOCK_RUN := $(BUILD)/signoff/kumex.sim.loop/spec/loop/$(CORNER)

lock: setup build
	rm -f $(LOCK_RUN)/command.log
	signoff sim $(CONFIG) loop --corner $(CORNER) & sim=$$!; \
	tail -F -n +1 -s 2 --pid=$$sim $(LOCK_RUN)/command.log 2> /dev/null || true; \
	wait $$sim
	tclsh scripts/plot_lock.tcl $(LOCK_RUN) doc/plots/lock_transient.png

# The loop bench at N = 8 and 15 at the three corners, LOCK_RUNS benches at
# once with their decks one at a time, each into its own folder, with every
# run's rows and figures, failures too, in $(BUILD)/lock-across-n/results.md.
# N = 15 runs as CI runs it.
LOCK_RUNS ?= 3

lock-across-n: setup build
	tclsh scripts/lock_across_n.tcl $(CONFIG) $(BUILD)/lock-across-n $(LOCK_RUNS)

tuning: setup build
	signoff sim $(CONFIG) ring
	tclsh scripts/plot_tuning.tcl doc/plots/ring_tuning.png $(BUILD)/signoff/kumex.sim.ring/spec/ring/*_*

# Benches whose decks feed no row, at the three corners. Each corner's
# figures, or its failure, go to a file of its own in build/BENCH.
CORNERS := tt_0p70v_25c ss_0p665v_125c ff_0p735v_m40c

# signoff sim prints nothing until the bench ends, so the bench's own log,
# with a line for each finished deck, is followed meanwhile.
define study
	@mkdir -p $(BUILD)/$(1)
	@status=0; for corner in $(CORNERS); do \
		log=$(BUILD)/$(1)/$$corner/spec/$(2)/$$corner/command.log; rm -f $$log; \
		signoff sim $(CONFIG) $(2) --corner $$corner --out $(BUILD)/$(1)/$$corner \
			> $(BUILD)/$(1)/$$corner.txt 2>&1 & sim=$$!; \
		tail -F -n +1 -s 2 --pid=$$sim $$log 2> /dev/null || true; \
		wait $$sim || status=1; \
		echo "$(2) $$corner: $$(grep -v '^Not a sign-off' $(BUILD)/$(1)/$$corner.txt | tail -n 1)"; \
	done; exit $$status
endef

ring-settling: setup build
	$(call study,ring-settling,ring_settling)

dac-nominal: setup build
	$(call study,dac-nominal,dac_nominal)

drift: setup build
	signoff sim $(CONFIG) drift --out $(BUILD)/drift/corners
	signoff sim $(CONFIG) drift --corner ff_0p735v_m40c --at vdd=0.665 --out $(BUILD)/drift/ff_low_supply
	signoff sim $(CONFIG) drift --corner ss_0p665v_125c --at rscale=0.85 --at cscale=0.9 --out $(BUILD)/drift/ss_fast_passives
	signoff sim $(CONFIG) drift --corner ff_0p735v_m40c --at rscale=1.15 --at cscale=1.1 --out $(BUILD)/drift/ff_slow_passives

# The shortest bench of each block at the crossings of the specification's
# ranges. The dac and loop benches are too long to run here.
CROSSING_BENCHES := ring tdc spine switch

crossings: setup build
	signoff sim $(CONFIG) $(CROSSING_BENCHES) --corner ss_0p665v_125c --at temp=-40 --out $(BUILD)/crossings/ss_cold
	signoff sim $(CONFIG) $(CROSSING_BENCHES) --corner ff_0p735v_m40c --at vdd=0.665 --at temp=125 --out $(BUILD)/crossings/ff_hot_low_supply
	signoff sim $(CONFIG) $(CROSSING_BENCHES) --corner ss_0p665v_125c --at rscale=0.85 --at cscale=0.9 --out $(BUILD)/crossings/ss_fast_passives
	signoff sim $(CONFIG) $(CROSSING_BENCHES) --corner ff_0p735v_m40c --at rscale=1.15 --at cscale=1.1 --out $(BUILD)/crossings/ff_slow_passives

noise: setup build
	signoff sim $(CONFIG) noise --corner $(CORNER)
	tclsh scripts/plot_noise.tcl $(BUILD)/signoff/kumex.sim.noise/spec/noise/$(CORNER)/n15/phase_noise.dat \
		"Phase noise by source, N = 15, $(CORNER), estimate from ISF and device noise" $(BUILD)/noise/phase_noise.png

# The model bench's fit, phase response and jitter group at the slow-cold
# crossing, where the vtail filter's MOS capacitor is smallest. The ss
# corner already carries rscale 1.15 and cscale 1.10.
.PHONY: jitter-crossing jitter-plot

jitter-crossing: setup build
	KUMEX_MODEL_SCOPE=jitter signoff sim $(CONFIG) model --corner ss_0p665v_125c --at temp=-40 \
		--out $(BUILD)/jitter-crossing

# The model bench's jitter group at tt, and the phase noise plot of its
# budget by source with the noise run's fb edges.
JITTER_PLOT_RUN := $(BUILD)/jitter-plot/spec/model/tt_0p70v_25c/jitter

jitter-plot: setup build
	KUMEX_MODEL_SCOPE=jitter signoff sim $(CONFIG) model --corner tt_0p70v_25c --out $(BUILD)/jitter-plot
	tclsh scripts/plot_noise.tcl $(JITTER_PLOT_RUN)/phase_noise.dat \
		"Phase noise at tt, N = 15, estimate from ISF and device noise: budget by source and noise run" \
		doc/plots/phase_noise.png $(JITTER_PLOT_RUN)/run/n15/phase_noise.dat

# The tdc bench's nominal calibration and the flash run on the nominal
# devices, which no row reads, at TDC_NOMINAL_CORNERS in turn, with every
# figure and any failure in $(BUILD)/tdc-nominal/results.md.
TDC_NOMINAL_CORNERS ?= tt_0p70v_25c ss_0p665v_125c ff_0p735v_m40c

tdc-nominal: setup build
	tclsh scripts/tdc_nominal.tcl $(CONFIG) $(BUILD)/tdc-nominal $(TDC_NOMINAL_CORNERS)

# the model bench at the three corners, as CI runs it
model-study: setup build
	signoff sim $(CONFIG) model

signoff: setup build
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
