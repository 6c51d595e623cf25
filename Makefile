# semita-switch build

SHELL := /bin/bash
export TMPDIR := /tmp
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS := tx_arm rx_arm term_arm level_shifter charge_pump rail_regulator
NETLISTS := $(CELLS:%=build/xschem/%.spice)
BENCHES := rf_small harmonics stress trim shifter regulator rail pump idd function switching

.PHONY: all build netlists decoder tt test check trim clean
all: build tt

build: netlists decoder layout extract

netlists: $(NETLISTS)

# netlist one leaf; xschem needs its own folder in HOME
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem -N $*.spice $<
	@test -s $@

# build both forms of the decoder
decoder: build/decoder/decoder_gates.spice build/decoder/decoder.vvp

# place and route the decoder in the stock OpenROAD flow and write its gates as SPICE
build/decoder/decoder_gates.spice: rtl/decoder.sv flow/config.mk flow/constraint.sdc flow/post_cts.tcl scripts/flow_decoder.sh scripts/write_decoder_cdl.tcl scripts/wrap_decoder_cdl.py
	scripts/flow_decoder.sh

# compile the decoder RTL for d_cosim
build/decoder/decoder.vvp: rtl/decoder.sv scripts/build_decoder.sh
	scripts/build_decoder.sh

# run the main benches at the typical corner
tt: build
	signoff sim signoff/semita_switch.toml $(BENCHES) --corner tt --samples 0 --out build/signoff/tt

test:
	python3 -m unittest discover -s tests -v

# sign off every configuration
check: build test
	@status=0; for config in $(CONFIGS); do \
	    echo "signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status

# trim over corners and mismatch samples, recorded in doc/trim_record.csv
trim: build
	scripts/trim_sweep.sh

# datasheet curves: the runs of doc/plots/plots.toml into build/plots, then the pictures in doc/plots
.PHONY: plots
plots: build
	scripts/plot_runs.sh
	python3 scripts/plots.py build/plots doc/plots

# draw the transmit arm in Magic; the script writes only into build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
.PHONY: layout layout-png
layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tx_arm.tcl
	@test -s build/layout/tx_arm.gds

# extract the drawn arm and merge its parallel fingers for the benches
# Magic lists every finger as its own device, which slows every bench that holds the arm about
# twice; the merged netlist gives the same figures.
.PHONY: extract
extract: layout netlists
	signoff extract signoff/tx_arm.toml tx_arm
	python3 scripts/merge_fingers.py build/extracted/tx_arm.spice build/extracted/tx_arm_merged.spice

# redraw the committed picture of the layout
layout-png: layout
	klayout -zz -rd gds=build/layout/tx_arm.gds -rd png=doc/tx_arm_layout.png -r scripts/layout_png.py

# fit the model at every corner and run the logic bench's sequences on it, recorded in doc/model_record.csv
.PHONY: model-record
model-record: build
	scripts/model_record.sh

# the regulator's power-up on 20 mismatch samples at ff_cold, recorded in doc/powerup_record.csv
.PHONY: powerup-samples
powerup-samples: netlists
	scripts/powerup_samples.sh

clean:
	rm -rf build
