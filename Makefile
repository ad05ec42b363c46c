# Beadle: netlists, cosimulation library, benches and sign-off.
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := pixel colload bias rarray dac fiota cmfb intcap comp lvlup
TYPED := $(filter $(LEAVES),$(basename $(notdir $(wildcard design/*.spice))))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
COSIM := build/cosim/beadle_cosim.so
RTL := rtl/beadle_seq.sv rtl/beadle_cosim.sv
export PDK := ihp-sg13g2

.PHONY: all netlists schematics pictures cosim channel channel-fine crossings test logic unit signoff flow clean

all: netlists cosim channel

# Drawn schematics are the source. The others are still typed out of design/ and committed.
schematics: $(TYPED:%=xschem/%.sch)
$(TYPED:%=xschem/%.sch): xschem/%.sch: design/%.spice tools/spice2sch.py
	$(PYTHON) tools/spice2sch.py $< $@

netlists: $(NETLISTS)
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/netlist $<
	@test -s $@

# schematic pictures for the notes
pictures: doc/fiota.png
doc/%.png: xschem/%.sch
	@mkdir -p build/picture $(HOME)/.xschem
	xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set dark_colorscheme 0' --svg --plotfile $(CURDIR)/build/picture/$*.svg $<
	rsvg-convert -w 4800 build/picture/$*.svg -o build/picture/$*.png
	convert build/picture/$*.png -trim +repage -resize 3200x -colors 32 -strip -define png:exclude-chunks=date,time PNG8:$@

# vlnggen names its library after the first .v file; with SystemVerilog sources it writes '.so'
cosim: $(COSIM)
$(COSIM): $(RTL)
	@rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module beadle_cosim -Wno-fatal $(RTL:%=$(CURDIR)/%) > vlnggen.log 2>&1
	mv build/cosim/.so $@

channel: netlists cosim
	signoff sim signoff/beadle.toml channel --corner tt

# one frame a corner at the fine settings of the first sign-off runs, to compare with the fast ones
channel-fine: netlists cosim
	for corner in tt ss_cold ff_hot; do \
	  BEADLE_FRAME_SETTINGS=fine BEADLE_LEVELS=50 signoff sim signoff/beadle.toml channel --corner $$corner || exit 1; \
	done

# each block's shortest bench at the crossings of the specification's ranges, outside CI;
# results in build/crossings/DECK_CORNER.txt
CROSSING_DECKS := pixel_dc startup dac_glitch cmfb_loop cm_settle ota_step intcap_char comp_char lvlup_char channel_startup
CROSSINGS := ss_cold_lowrc ff_hot_lowv tt_lowv
crossings: netlists
	@mkdir -p build/crossings
	for deck in $(CROSSING_DECKS); do for corner in $(CROSSINGS); do echo $$deck $$corner; done; done | \
	  xargs -P $${JOBS:-3} -n 2 sh -c 'tools/sim bench/$$0.sp $$1 build/crossings/$${0}_$$1 > build/crossings/$${0}_$$1.txt 2>&1 || echo "$$0 at $$1 failed"'

logic:
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/logic_tb rtl/beadle_seq.sv rtl/tb/logic_tb.sv
	vvp -n build/logic/logic_tb
	iverilog -g2012 -o build/logic/reset_tb rtl/beadle_seq.sv rtl/tb/reset_tb.sv
	vvp -n build/logic/reset_tb

flow:
	sh bench/flow.sh

unit:
	$(PYTHON) -m unittest discover -s tests -t .

signoff: netlists cosim
	signoff run signoff/beadle.toml

test: netlists cosim
	$(PYTHON) tools/run_tests.py

clean:
	rm -rf build
