CONFIG := signoff/navbuf.toml
CORNER := tt
BENCHES := wake loop offset off supply model level level_loop codestep clip logic gates flow
VREF := 0.9
RECORDS := tt slow_cold_bcs fast_hot

.PHONY: check test signoff core lvl pending crossings layout rules layout-png plots burst records decoder $(BENCHES)

check: test rules core lvl signoff pending

test:
	python3 -m pytest tests -q

signoff: layout
	signoff run $(CONFIG)

# drc, lvs and extraction of each drawn cell, with its one row
core: layout
	signoff run signoff/navbuf_core.toml

lvl: layout
	signoff run signoff/navbuf_lvl.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# crossings of the specification's ranges, outside CI; the log is kept in build/crossings.log
CROSSINGS := fs_cold ff_wcs fs_low_hot_bcs
crossings:
	@mkdir -p build
	@rm -f build/crossings.log
	@for corner in $(CROSSINGS); do for bench in loop wake off; do \
	  echo "== $$bench at $$corner" | tee -a build/crossings.log; \
	  signoff sim sweeps/crossings.toml $$bench --corner $$corner 2>&1 | tee -a build/crossings.log | grep -E '^row|rror'; \
	done; done

# the level decoder through the stock OpenROAD flow in build/flow, and its gate
# netlist written again as spice/navbuf_lvl_dec.sp for the analog benches
decoder:
	python3 flow/run.py
	python3 flow/gates.py --netlist build/flow/results/ihp-sg13g2/navbuf_lvl_dec/base/6_final.v

# drawn cells, written to build/layout/navbuf.gds and build/layout/navbuf_lvl.gds
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout:
	mkdir -p build/layout
	rm -f build/layout/navbuf.gds build/layout/navbuf_lvl.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/navbuf.tcl </dev/null >build/layout/magic.log
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/navbuf_lvl.tcl </dev/null >build/layout/magic_lvl.log
	$${PYTHON_EXE:-python3} layout/extblock.py build/layout/navbuf.gds
	$${PYTHON_EXE:-python3} layout/extblock.py build/layout/navbuf_lvl.gds

# own check of LU.b and the wide-metal spacing rules on the drawn cells
rules: layout
	python3 layout/rules.py build/layout/navbuf.gds navbuf
	python3 layout/rules.py build/layout/navbuf_lvl.gds navbuf_lvl

# pictures of the drawn cells for the datasheet
layout-png: layout
	python3 layout/picture.py build/layout/navbuf.gds doc/layout.png
	python3 layout/picture.py build/layout/navbuf_lvl.gds doc/layout_lvl.png

# datasheet plots from the benches at the corners that bound each curve. the load sweep also
# judges the ugb row, set at 5 pF, at 8 and 10 pF, where slow_hot_rb_cw is below 30 MHz, so
# that run's exit status is ignored and plots.py checks the data it reads
plots:
	-signoff sim $(CONFIG) loop --corner fast_cold_rw_cb,slow_hot_rb_cw,tt --at vref=0.8,0.9 --at cload=2p,4p,6p,8p,10p -j 2
	signoff sim $(CONFIG) offset --corner tt --at vref=0.9 --samples 30 -j 2
	signoff sim $(CONFIG) model --corner tt,slow_cold_bcs,fast_hot --at vref=0.8 -j 2
	python3 doc/plots.py

# model burst record over 1000 enable cycles, outside CI, from a model bench run at CORNER
burst:
	signoff sim $(CONFIG) model --corner $(CORNER) --at vref=$(VREF) -j 1
	python3 model/burst.py build/signoff/navbuf.sim.model/spec/model/$(CORNER)_vref_$(VREF) $(CORNER) $(VREF)

# power-up with en high and enable bursts on the transistors, outside CI
records:
	@for bench in powerup burst; do for corner in $(RECORDS); do \
	  signoff sim sweeps/records.toml $$bench --corner $$corner --at vref=$(VREF) -j 1 \
	    --out build/signoff/navbuf-records.sim.$$bench.$$corner || exit 1; \
	done; done

# datasheet records outside CI, each rerun by its own target; doc/records.py reads the
# run folders under build/rec, writes the record's results file and plot in doc/records
# and rebuilds doc/records.rst from every results file there
RECORD_CONFIG := sweeps/records.toml
SPEC_CORNERS := tt,slow_cold,slow_hot,fast_hot,slow_cold_bcs,fast_cold,fast_cold_wcs,fast_cold_rw_cb,slow_hot_rb_cw,typical_low_hot,fs_low_hot,ff_low_hot
TOLERANCE_CORNERS := slow_cold_bcs,fast_cold_wcs,fast_hot
RECORD_PAGE := python3 doc/records.py

.PHONY: psrr noise nobias overdrive loop-samples tolerance model-loads level-codes

PSRR_RUN = signoff sim $(RECORD_CONFIG) psrr --corner $(SPEC_CORNERS) --at vref=0.8,0.9 -j 3 --out build/rec/psrr
psrr:
	$(PSRR_RUN)
	$(RECORD_PAGE) psrr --command "$(PSRR_RUN)"

NOISE_RUN = signoff sim $(RECORD_CONFIG) noise --corner $(SPEC_CORNERS) --at vref=0.8,0.9 --at cload=2p,10p -j 3 --out build/rec/noise
noise:
	$(NOISE_RUN)
	$(RECORD_PAGE) noise --command "$(NOISE_RUN)"

NOBIAS_RUN = signoff sim $(RECORD_CONFIG) nobias nobias_open --corner tt,fast_hot --at vref=0.9 -j 3 --out build/rec/nobias
nobias:
	$(NOBIAS_RUN)
	$(RECORD_PAGE) nobias --command "$(NOBIAS_RUN)"

OVERDRIVE_RUN = signoff sim $(RECORD_CONFIG) overdrive --corner tt,slow_hot --at vdd=1.08 --at vref=0.9 -j 2 --out build/rec/overdrive
overdrive:
	$(OVERDRIVE_RUN)
	$(RECORD_PAGE) overdrive --command "$(OVERDRIVE_RUN)"

# each loop row at its worst corner with 30 fixed-seed mismatch samples
LOOP_SAMPLES_RUN = signoff sim $(RECORD_CONFIG) loop_samples --samples 30 -j 3
loop-samples:
	$(LOOP_SAMPLES_RUN) --corner ff_low_hot --at vref=0.9 --at cload=10p --out build/rec/loop_samples/loop_gain
	$(LOOP_SAMPLES_RUN) --corner fast_cold_rw_cb --at vref=0.8 --at cload=10p --out build/rec/loop_samples/phase_margin
	$(LOOP_SAMPLES_RUN) --corner slow_hot_rb_cw --at vref=0.9 --at cload=5p --out build/rec/loop_samples/ugb
	$(RECORD_PAGE) loop_samples --command "$(LOOP_SAMPLES_RUN) --corner CORNER --at vref=VREF --at cload=CLOAD --out build/rec/loop_samples/ROW"

TOLERANCE_RUN = signoff sim $(RECORD_CONFIG) tolerance --corner $(TOLERANCE_CORNERS) --at vref=0.8,0.9 -j 3 --out build/rec/tolerance
tolerance:
	$(TOLERANCE_RUN)
	$(RECORD_PAGE) tolerance --command "$(TOLERANCE_RUN)"

# the model bench at both ends of the load range. its exit status is ignored so that an
# agreement beyond 15% at 2 pF, where the model rows are not set, is still recorded, and
# records.py fails on any run that printed no figures
MODEL_LOADS_RUN = signoff sim $(CONFIG) model --corner tt,slow_cold_bcs --at vref=0.9 --at cload=2p,10p -j 2 --out build/rec/model_loads
model-loads:
	-$(MODEL_LOADS_RUN)
	$(RECORD_PAGE) model_loads --command "$(MODEL_LOADS_RUN)"

# the level's loop at every code, at the corners of the least loop gain and bandwidth
LEVEL_CODES_RUN = signoff sim $(CONFIG) level_loop --corner tt,slow_hot_rb_cw,ff_low_hot --at code=0,1,2,3,4,5,6,7 --at vref=0.8 --at cload=5p,10p -j 3 --out build/rec/level_codes
level-codes:
	$(LEVEL_CODES_RUN)
	$(RECORD_PAGE) level_codes --command "$(LEVEL_CODES_RUN)"
