PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIG   := signoff/visnel.toml

.PHONY: all setup seq gmid test check pulse fvf-noise noise-terms block signoff clean

all: seq gmid

# PYTHON PACKAGES
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest numpy matplotlib

# SEQUENCER NETLIST
seq: build/seq/visnel_seq.spice

build/seq/visnel_seq.json: rtl/visnel_seq.sv scripts/synth_seq.tcl
	mkdir -p build/seq
	TMPDIR=/tmp OUT=build/seq yosys -q -l build/seq/synth.log -c scripts/synth_seq.tcl

build/seq/visnel_seq.spice: build/seq/visnel_seq.json scripts/seq_spice.py
	$(PYTHON) scripts/seq_spice.py $< $(HD_SPICE) --out $@

# GM/ID TABLES
gmid: build/gmid/.done

build/gmid/.done: scripts/gmid.py
	$(PYTHON) scripts/gmid.py --out build/gmid
	touch $@

# TESTS AND SIGN-OFF
test: seq
	$(PYTHON) -m pytest -q tests

signoff: seq
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done

check: test signoff

# MAIN JOB: one LED pulse through the whole macro at tt
pulse: seq
	signoff sim $(CONFIG) pulse --corner tt
	$(PYTHON) scripts/plot_pulse.py build/signoff/visnel.sim.pulse/spec/pulse/tt/pulse_wave.txt build/pulse_tt.png

# NOISE BY DEVICE
fvf-noise:
	signoff sim $(CONFIG) fvf_noise --corner tt

noise-terms:
	signoff sim $(CONFIG) noise_terms --corner tt

# ONE BLOCK DECK, for example make block BENCH=ota_loop CORNER=slow_cold
BENCH  ?= ota_loop
CORNER ?= tt
block:
	signoff sim benches/blocks/blocks.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
