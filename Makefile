PYTHON   ?= python3
ifndef PDK_ROOT
$(error PDK_ROOT is not set, so the SKY130 kit cannot be found)
endif
export PDK_ROOT
HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIG   := signoff/visnel.toml

.PHONY: all setup seq gmid layout layout-png test check pulse fvf-noise noise-terms block signoff crossings follower-margin clean

all: seq gmid layout

# PYTHON PACKAGES
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest numpy matplotlib gdstk

# SEQUENCER NETLIST
seq: build/seq/visnel_seq.spice

build/seq/visnel_seq.json: rtl/visnel_seq.sv scripts/synth_seq.tcl
	mkdir -p build/seq
	TMPDIR=/tmp OUT=build/seq yosys -q -l build/seq/synth.log -c scripts/synth_seq.tcl

build/seq/visnel_seq.spice: build/seq/visnel_seq.json scripts/seq_spice.py
	$(PYTHON) scripts/seq_spice.py $< $(HD_SPICE) --out $@

# SEQUENCER BENCH AND RESET TEST, on the RTL and the gate netlist in Icarus
.PHONY: seqbench seqreset
seqbench: seq
	$(PYTHON) scripts/seqbench.py bench

seqreset: seq
	$(PYTHON) scripts/seqbench.py reset

# SEQUENCER FLOW through the stock OpenROAD flow, in build/seqflow/work
.PHONY: seqflow
seqflow:
	$(PYTHON) scripts/seqflow.py

# GM/ID TABLES
gmid: build/gmid/.done

build/gmid/.done: scripts/gmid.py
	$(PYTHON) scripts/gmid.py --out build/gmid
	touch $@

# LAYOUT OF THE DRAWN CORE
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/visnel_tia.gds

# Magic's load opens a unit left by an earlier run and the generator draws over
# it, so the units are always made in an empty folder.
build/layout/units/.done: layout/units.tcl
	rm -rf build/layout/units
	mkdir -p build/layout/units
	cd build/layout/units && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../../layout/units.tcl > magic.log
	touch $@

build/layout/visnel_tia.gds: layout/visnel_tia.py build/layout/units/.done
	$(PYTHON) layout/visnel_tia.py

layout-png: build/layout/visnel_tia.gds
	klayout -zz -r layout/png.py -rd gds=$< -rd png=doc/visnel_tia_layout.png

# TESTS AND SIGN-OFF
test: seq
	$(PYTHON) -m pytest -q tests

signoff: seq layout
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done

check: test signoff

# MAIN JOB: one LED pulse through the whole macro at tt
pulse: seq layout
	signoff sim $(CONFIG) pulse --corner tt
	$(PYTHON) scripts/plot_pulse.py build/signoff/visnel.sim.pulse/spec/pulse/tt/pulse_wave.txt build/pulse_tt.png \
		--title "pulse bench, tt, extracted core"

# NOISE BY DEVICE
fvf-noise: layout
	signoff sim $(CONFIG) fvf_noise --corner tt

# The split needs named devices, so it runs on the schematic of the drawn core.
noise-terms:
	signoff sim $(CONFIG) noise_terms --corner tt --schematic

# ONE BLOCK DECK, for example make block BENCH=ota_loop CORNER=slow_cold
BENCH  ?= ota_loop
CORNER ?= tt
block:
	signoff sim benches/blocks/blocks.toml $(BENCH) --corner $(CORNER)

# CROSSINGS, run by hand and never by CI
# One run folder a corner, so that every corner keeps its own verdict for each
# row. A corner that fails to run does not stop the others.
CROSSINGS        := ss_cold_low_rc ff_hot_low_supply ff_hot_high_rc \
                    ss_hot_low_rc ff_cold tt_vdda_low \
                    tt_vddd_low ss_cold_vdda_low_vddd_high ss_cold_vdda_high_vddd_low \
                    ss_hot_vdda_low_vddd_high ss_hot_vdda_high_vddd_low ff_cold_vdda_low_vddd_high \
                    ff_cold_vdda_high_vddd_low ff_hot_vdda_low_vddd_high ff_hot_vdda_high_vddd_low \
                    sf_cold_vdda_low_vddd_high sf_cold_vdda_high_vddd_low sf_hot_vdda_low_vddd_high \
                    sf_hot_vdda_high_vddd_low fs_cold_vdda_low_vddd_high fs_cold_vdda_high_vddd_low \
                    fs_hot_vdda_low_vddd_high fs_hot_vdda_high_vddd_low
CROSSING_BENCHES := ac noise psrr loop headroom startup
crossings: seq layout
	mkdir -p build/crossings
	status=0; \
	for corner in $(CROSSINGS); do \
		signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$corner -j 4 \
			--out build/crossings/$$corner || status=1; \
	done; \
	for corner in $(CROSSINGS); do \
		echo "## $$corner"; \
		cat build/crossings/$$corner/spec/table.md || status=1; \
	done > build/crossings/table.md; \
	cat build/crossings/table.md; \
	exit $$status

# POWER-ON BENCHES at the three corners, run by hand and never by CI
.PHONY: poweron
poweron: seq layout
	status=0; \
	for corner in tt slow_cold fast_hot; do \
		signoff sim benches/poweron.toml poweron_high poweron_ready poweron_late --corner $$corner -j 3 \
			--out build/poweron/$$corner || status=1; \
	done; \
	exit $$status

# FOLLOWER MARGIN at its worst probed corner, run by hand and never by CI
follower-margin: seq layout
	signoff sim benches/follower_margin.toml loop -j 2 --out build/follower_margin

# DATASHEET CURVES on the extracted core
.PHONY: ac-plot wake-plot
ac-plot: layout
	signoff sim $(CONFIG) ac --corner tt,slow_cold,fast_hot -j 2 --out build/curves/ac
	$(PYTHON) scripts/plot_ac.py build/curves/ac/spec/ac doc/transimpedance.png \
		--title "ac bench, tt, slow_cold and fast_hot, extracted core"

wake-plot: seq layout
	signoff sim $(CONFIG) wake --corner tt -j 1 --out build/curves/wake
	$(PYTHON) scripts/plot_wake.py build/curves/wake/spec/wake/tt/wake_first.txt doc/wake_tt.png \
		--log build/curves/wake/spec/wake/tt/command.log \
		--title "wake bench, tt, first wake, extracted core"

# NOISE MODEL at the three corners, then its long records and plots
# The record runs 10,000 LED pulses a corner, drawn from each corner's model.
.PHONY: model record
MODEL_RUNS := build/model/sim/spec/model
model: layout
	signoff sim $(CONFIG) model -j 3 --out build/model/sim
	$(PYTHON) scripts/plot_model_noise.py $(MODEL_RUNS)/tt/model_parameters.json doc/noise_terms_tt.png

record: model
	$(PYTHON) -m visnel.record $(MODEL_RUNS)/tt/model_parameters.json $(MODEL_RUNS)/slow_cold/model_parameters.json \
		$(MODEL_RUNS)/fast_hot/model_parameters.json --pulses 10000 --png doc/snr.png | tee build/model/record.txt

# UNTRIMMED GAIN over 10 mismatch samples at each corner, run by hand and never by CI
.PHONY: gain-mismatch
gain-mismatch: seq layout
	signoff sim benches/gain_mismatch.toml ac -j 3 --out build/gain_mismatch

# INTEGRATOR FIGURES for the datasheet, run by hand and never by CI
# The sequencer's pin loads are read from its gate netlist and the kit's tt
# Liberty after the decks, and a failure in either still prints the other.
.PHONY: integrator
INTEGRATOR_BENCHES := linearity overload droop
integrator: seq layout
	status=0; \
	signoff sim benches/integrator.toml $(INTEGRATOR_BENCHES) --corner tt,slow_cold,fast_hot -j 2 \
		--out build/integrator || status=1; \
	mkdir -p build/integrator; \
	$(PYTHON) scripts/pin_loads.py build/seq/visnel_seq.v > build/integrator/pin_loads.txt || status=1; \
	cat build/integrator/pin_loads.txt; \
	exit $$status

clean:
	rm -rf build
