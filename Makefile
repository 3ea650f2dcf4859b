# Litaf: `make` runs the tone benches at typical, `make check` runs the tests and the sign-off

SIGNOFF ?= signoff
CONFIG := signoff/litaf.toml
ARRAY_CONFIG := signoff/caparray.toml
AMPLIFIERS_CONFIG := signoff/amplifiers.toml
TONE_BENCHES := passband edge stop
MAKEFLAGS += --jobs=3

.PHONY: all response check test generated signoff bench blocks crossings layout picture clean \
	plots plots-runs plots-draw

all: response

# one bench at one corner: make bench BENCH=stability CORNER=ss_cold
BENCH ?= passband
CORNER ?= tt
bench: layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

response: $(TONE_BENCHES:%=build/sim/%.tt.log)
	@tclsh tools/response.tcl

# signoff sim also exits non-zero when a row of the bench misses, so the table below
# decides: it fails on any missing value.
build/sim/%.tt.log: layout FORCE
	@mkdir -p build/sim
	-$(SIGNOFF) sim $(CONFIG) $* --corner tt --samples 0 > $@
	@grep -v '^row' $@

# each block's own bench at tt, two seeded mismatch draws
BLOCK_BENCHES := ota bias comparator trim
blocks: layout
	$(SIGNOFF) sim $(CONFIG) $(BLOCK_BENCHES) --corner tt --samples 2

# The crossings of the specification's ranges, outside CI: slow and cold at 1.98 V, fast and
# hot at 1.62 V, and the passives skewed against the transistors. Each corner runs the block
# benches with two mismatch draws and the whole filter without, then the figures go into
# doc/crossings_figures.md, which doc/crossings.md discusses. Each simulation takes one
# core and up to 1.5 GB, so run it as `make -j 8 crossings` at most.
CROSSINGS := ss_cold_hv ff_hot_lv ss_rc_low ff_rc_high tt_r_high_c_low tt_r_low_c_high
CROSSINGS_CONFIG := benches/crossings/crossings.toml
crossings: $(CROSSINGS:%=build/crossings/%.blocks.log) $(CROSSINGS:%=build/crossings/%.filter.log)
	tclsh tools/crossings.tcl $(^:%.log=%) > build/crossings/figures.md
	mv build/crossings/figures.md doc/crossings_figures.md

build/crossings/%.blocks.log: layout FORCE
	@mkdir -p build/crossings
	-$(SIGNOFF) sim $(CROSSINGS_CONFIG) $(BLOCK_BENCHES) --corner $* --samples 2 -j 1 --out build/crossings/$*.blocks > $@ 2>&1

build/crossings/%.filter.log: layout FORCE
	@mkdir -p build/crossings
	-$(SIGNOFF) sim $(CROSSINGS_CONFIG) startup passband --corner $* --samples 0 -j 1 --out build/crossings/$*.filter > $@ 2>&1

# the drawn cells, each by the kit's Magic generators and its own script into build/layout
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := caparray ota ota_sum cmfb cmfb_sum
layout:
	@mkdir -p build/layout
	@for cell in $(DRAWN); do \
		rm -f build/layout/$$cell.gds; \
		echo magic layout/$$cell.tcl; \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1 \
			|| { tail -20 build/layout/$$cell.log; exit 1; }; \
		test -s build/layout/$$cell.gds || exit 1; \
	done

picture: layout
	@for cell in $(DRAWN); do \
		klayout -zz -r layout/picture.py -rd input=build/layout/$$cell.gds -rd output=doc/$$cell.png || exit 1; \
	done

generated:
	tclsh tools/gen_caparray.tcl
	tclsh tools/gen_stability.tcl

test:
	tclsh tests/run.tcl

# the whole-filter benches simulate the extracted array, so the layout is drawn first
define run_signoff
@$(SIGNOFF) run $(ARRAY_CONFIG); array=$$?; \
$(SIGNOFF) run $(AMPLIFIERS_CONFIG); amplifiers=$$?; \
$(SIGNOFF) run $(CONFIG); status=$$?; \
echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
if [ $$array -ne 0 ]; then exit $$array; fi; \
if [ $$amplifiers -ne 0 ]; then exit $$amplifiers; fi; exit $$status
endef

signoff: layout
	$(run_signoff)

check: test layout
	$(run_signoff)

clean:
	rm -rf build

FORCE:

# the calibration sequencer: its bench in Icarus, and its run through the OpenROAD flow
.PHONY: sequencer flow
sequencer:
	tclsh tools/sequencer.tcl

flow:
	tclsh flow/flow.tcl

# The recorded power-up calibration, outside CI: the whole filter on transistors with the
# sequencer's RTL in d_cosim, from the supply ramp to 20 cycles after done (about 9 minutes
# on one thread), then the model's calibration of the same circuit without mismatch. It runs
# at tt unless named: make powerup POWERUP_CORNER=ss_cold
.PHONY: powerup
POWERUP_CONFIG := benches/powerup/powerup.toml
POWERUP_CORNER ?= tt
POWERUP_OUT := build/powerup/$(POWERUP_CORNER)
powerup: layout
	@mkdir -p $(POWERUP_OUT)
	iverilog -g2012 -o build/powerup/litaf_cal_cosim.vvp benches/powerup/litaf_cal_cosim.sv rtl/litaf_cal.sv
	$(SIGNOFF) sim $(POWERUP_CONFIG) powerup --corner $(POWERUP_CORNER) --out $(POWERUP_OUT)/transistors > $(POWERUP_OUT)/transistors.log 2>&1; \
		status=$$?; cat $(POWERUP_OUT)/transistors.log; exit $$status
	$(SIGNOFF) sim $(CONFIG) calibration --corner $(POWERUP_CORNER) --samples 0 --out $(POWERUP_OUT)/model > $(POWERUP_OUT)/model.log 2>&1; \
		status=$$?; cat $(POWERUP_OUT)/model.log; exit $$status

# Datasheet plots: the model, the tone benches and the calibration at the three corners into
# build/plots, then doc/response.png and doc/calibration.png. `make plots-draw` draws from the
# runs already there (PLOTS=response for one picture). The runs go one after another, each on
# two cores, to keep within two simulations at a time.
PLOT_CORNERS := tt ss_cold ff_hot
PLOT_SAMPLES ?= 200
PLOTS ?= response calibration
PLOT_RUNS := $(PLOT_CORNERS:%=build/plots/model/%.log) $(PLOT_CORNERS:%=build/plots/tone/%.log) \
	$(PLOT_CORNERS:%=build/plots/calibration/%.log)

plots: plots-runs
	tclsh tools/plots.tcl --samples $(PLOT_SAMPLES) $(PLOTS)

.NOTPARALLEL: plots-runs
plots-runs: $(PLOT_RUNS)

plots-draw:
	tclsh tools/plots.tcl --samples $(PLOT_SAMPLES) $(PLOTS)

# a row that misses also exits non-zero; the plot script fails on any missing figure
build/plots/model/%.log: layout FORCE
	@mkdir -p $(@D)
	-$(SIGNOFF) sim $(CONFIG) model --corner $* --out $(@D)/$* > $@ 2>&1

build/plots/tone/%.log: layout FORCE
	@mkdir -p $(@D)
	-$(SIGNOFF) sim $(CONFIG) $(TONE_BENCHES) --corner $* --samples 0 -j 2 --out $(@D)/$* > $@ 2>&1

build/plots/calibration/%.log: layout FORCE
	@mkdir -p $(@D)
	-$(SIGNOFF) sim $(CONFIG) calibration --corner $* --samples $(PLOT_SAMPLES) -j 2 --out $(@D)/$* > $@ 2>&1
