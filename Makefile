# Tokavel build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/tokavel.toml
CORNER ?= tt

.PHONY: all setup netlists encoder tables test signoff main sine-corners tail-check encoder-synth clean

all: netlists encoder

# Install the Python packages that the scripts and tests import
setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# Regenerate array and top-level netlists
netlists:
	$(PYTHON) ip/generate.py

# Write the encoder's XSPICE gates for the converter benches from the RTL
encoder:
	$(PYTHON) scripts/encoder_xspice.py

# Build gm/ID, delay and headroom tables from ngspice sweeps
tables:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/delay.py
	$(PYTHON) sizing/headroom.py

# Run the unit and logic tests
test: setup encoder
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# Run the whole sign-off
signoff: all extract
	$(SIGNOFF) run $(CONFIG)

# Convert the 190.625 MHz sine at one corner and plot its spectrum
main: setup all extract
	$(SIGNOFF) sim $(CONFIG) sine_hf --corner $(CORNER)
	$(PYTHON) scripts/plot_spectrum.py build/signoff/tokavel.sim.sine_hf/spec/sine_hf/$(CORNER) build/spectrum_$(CORNER).png

# Convert the 190.625 MHz sine at the slow and fast corners, one run each
SINE_CORNERS = ss_cold ff_hot
SINE_RUNS = $(SINE_CORNERS:%=sine-hf-%)
.PHONY: $(SINE_RUNS)

sine-corners: $(SINE_RUNS)

$(SINE_RUNS): sine-hf-%: all extract
	$(SIGNOFF) sim $(CONFIG) sine_hf --corner $* --out build/sine_corners/$*

# Draw the preamplifier array, kit PCells included
.PHONY: layout extract output-load png
layout:
	$(PYTHON) layout/preamp_array.py build/layout/preamp_array.gds

# Extract the drawn array and merge each device's fingers for the converter benches
extract: layout
	$(SIGNOFF) extract signoff/preamp_array.toml -D merged= preamp_array
	$(PYTHON) scripts/merge_fingers.py build/extracted/preamp_array.spice build/extracted/preamp_array.merged.spice

# Print slice 16's output capacitance, extracted and schematic, at one corner
output-load: extract
	$(SIGNOFF) sim signoff/preamp_array.toml array --corner $(CORNER) --out build/output_load/extracted
	$(SIGNOFF) sim signoff/preamp_array.toml array --corner $(CORNER) --schematic --out build/output_load/schematic

# Picture of the array's left end for the documents
png: layout
	klayout -zz -r scripts/plot_layout.py -rd gds=build/layout/preamp_array.gds \
		-rd png=doc/preamp_array_layout.png -rd window=-30,-2,80,87 -rd width=1100

# Move slice 31's threshold by 1 % more tail current
tail-check:
	$(PYTHON) scripts/tail_sensitivity.py $(CORNER)

# Estimate the front end's input-referred noise at slice 16 from .noise, at every corner
.PHONY: noise
noise: extract
	$(SIGNOFF) sim $(CONFIG) noise --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/noise

# Bound the thermometer's setup and hold with slice 16 searched to its threshold after full-scale
# samples, at ss_cold (design review F3)
.PHONY: therm-directed
therm-directed: all extract
	$(SIGNOFF) sim $(CONFIG) therm_directed --corner ss_cold --out build/therm_directed

# Compare slice 16's clocked threshold with its DC threshold over 20 mismatch samples at ss_cold
.PHONY: chain-offset
chain-offset: extract
	$(SIGNOFF) sim $(CONFIG) chain --corner ss_cold --samples 20 -j 4 --out build/chain_offset
	$(PYTHON) benches/post_chain.py --summary build/chain_offset/spec/chain --samples 20

# Model against transistors on the 9.375 MHz +0.5 dBFS record at every corner, nominal matching
.PHONY: model-agreement power
AGREEMENT = build/agreement
model-agreement: all extract
	$(SIGNOFF) sim $(CONFIG) sine_lf --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out $(AGREEMENT)/transistor
	$(SIGNOFF) sim $(CONFIG) model --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out $(AGREEMENT)/model
	$(PYTHON) scripts/model_agreement.py $(AGREEMENT)/transistor $(AGREEMENT)/model | tee $(AGREEMENT)/result.md

# Power of each block while converting, at every corner
power: all extract
	$(SIGNOFF) sim $(CONFIG) power --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/power

# Check the encoder maps to cells with no latch
encoder-synth:
	yosys -q -p "read_slang rtl/encoder.sv; synth -top encoder; stat"

clean:
	rm -rf build
