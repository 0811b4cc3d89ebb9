CELLS := ilmint_network ilmint_integrator ilmint_feedback ilmint_replica ilmint_clamp \
         ilmint_servo ilmint_x1 ilmint_x8 ilmint_bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/ilmint.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_CHILDREN := ilmint_integrator ilmint_feedback ilmint_replica ilmint_clamp
PYTHON_EXE ?= $(error PYTHON_EXE must name a Python with the klayout module)

# PYTHON ENVIRONMENT
# Every target that runs Python or signoff's post scripts runs from this venv, so
# a fresh machine needs nothing installed by hand beyond the system's python3.
VENV := build/venv
SYSTEM_PYTHON ?= /usr/bin/python3
PYTHON := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all netlists venv layout layout-picture model datasheet-plots results-table test signoff release sim \
        review-slow-loops-hot review-openloop review-slow-loops review-headroom \
        review-noise-fallback review-fullscale-loose review-catcher-mismatch rest-levels crossings clean

all: netlists

netlists: $(NETLISTS)

# xschem writes the top cell's .subckt as a comment unless top_is_subckt is set,
# and takes its port order from the symbol beside the schematic.
# undo_type memory keeps parallel runs from clashing on the undo files.
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@grep -q '^\.subckt $*' $@ || { echo "$@: no live .subckt"; rm -f $@; exit 1; }

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest -q tests

# LAYOUT
layout: build/layout/ilmint_core.gds build/layout/ilmint_core.spice

# Magic exits 0 even when the script stops on an error, so the last line it prints is checked.
build/layout/ilmint_core.gds: layout/ilmint_core.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/magic.log 2>&1 \
	  || { tail -n 20 build/layout/magic.log; exit 1; }
	@grep -q '^ilmint_core: ' build/layout/magic.log || { tail -n 20 build/layout/magic.log; exit 1; }

# LVS reference, and the core's netlist in schematic runs. The core's children carry
# no wire-load estimates, because extraction supplies them.
build/layout/ilmint_core.spice: spice/ilmint_core.spice $(CORE_CHILDREN:%=build/xschem/%.spice)
	@mkdir -p $(@D)
	cat $^ > $@

layout-picture: doc/ilmint_core.png

# Generated from the GDS by layout/picture.py
doc/ilmint_core.png: build/layout/ilmint_core.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@ 480 800

# MODEL
model: build/model/ilmint_channel.osdi

build/model/ilmint_channel.osdi: model/ilmint_channel.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# DATASHEET
# From the last sign-off run in build/signoff. RUN names that run in every caption
# and table, for example RUN="make signoff at commit 1234abc".
datasheet-plots: venv
	@test -n "$(RUN)" || { echo 'RUN must name the sign-off run'; exit 1; }
	$(PYTHON) -m ilmint.figures build/signoff/ilmint/spec doc "$(RUN)"

results-table: venv
	@test -n "$(RUN)" || { echo 'RUN must name the sign-off run'; exit 1; }
	$(PYTHON) -m ilmint.results "$(RUN)" README.md doc/datasheet.md

# Every configuration runs whole, and the target fails at the end if any failed.
# release holds them to the release bars, where nothing may stand pending.
signoff: netlists layout model venv
	status=0; for config in $(CONFIGS); do signoff run $$config $(SIGNOFF_FLAGS) || status=1; done; exit $$status

release:
	$(MAKE) signoff SIGNOFF_FLAGS=--release

sim: netlists layout venv
	signoff sim $(CONFIG) fullscale --corner tt
	$(PYTHON) -m ilmint.plot build/signoff/ilmint.sim.fullscale/spec/fullscale/tt build/fullscale_tt.png

clean:
	rm -rf build

# REVIEW RUNS
# Outside CI, one target at a time, because targets share bench folders. Each prints
# its figures and doc/design_review.rst records them. The review configuration's
# benches match no row but the catcher's mismatch row, so a sim there fails only
# when the run itself fails or the catcher feeds more than 1 fC into SUM.
REVIEW := signoff sim review/review.toml

review-slow-loops-hot: netlists layout venv
	$(REVIEW) slow_loops --corner ss_hot
	$(REVIEW) slow_loops --corner ff_hot

review-openloop: netlists layout venv
	$(REVIEW) openloop --corner ff_hot

review-slow-loops: netlists layout venv
	for corner in tt ss_cold ss_hot ff_cold ff_hot; do $(REVIEW) slow_loops --corner $$corner || exit 1; done
	$(REVIEW) cross_fullscale --corner ff_hot

review-headroom: netlists layout venv
	$(REVIEW) headroom --corner ss_cold

# The forced fallback must print no figure: Newton gets one iteration, no stepping
# and no rest levels, from which one iteration can be enough.
# The run must also show the refusal, so a run that never started cannot pass.
review-noise-fallback: netlists layout venv build/review/noise_forced_fallback.sp
	signoff sim $(CONFIG) startup --corner tt
	$(REVIEW) noise_forced_fallback --corner tt > build/review/noise_forced_fallback.log 2>&1 || true
	grep -q 'fell back to a transient operating point' build/review/noise_forced_fallback.log
	! grep -q 'x1_rms_mv=' build/review/noise_forced_fallback.log

review-fullscale-loose: netlists layout venv build/review/fullscale_loose.sp
	signoff sim $(CONFIG) fullscale --corner tt
	$(REVIEW) fullscale_loose --corner tt

# The catcher in 16 mismatch samples at each hot corner, with the core from its
# schematics. REVIEW_FLAGS can name a run folder (--out).
review-catcher-mismatch: netlists layout venv build/review/fullscale_schematic.sp
	$(REVIEW) fullscale_schematic --schematic --corner ff_hot,ss_hot --samples 16 -j 2 $(REVIEW_FLAGS)

# Generated review decks. Each sed expression must change the deck, or the review
# run would compare a deck with itself.
EDIT = sh -c 'sed -e "$$1" "$$2" > "$$2.edit" && ! cmp -s "$$2" "$$2.edit" && mv "$$2.edit" "$$2" \
  || { echo "$$2: sed -e $$1 changed nothing"; rm -f "$$2" "$$2.edit"; exit 1; }' edit

build/review/noise_forced_fallback.sp: benches/noise.sp
	@mkdir -p $(@D)
	cp $< $@
	$(EDIT) '1s|$$|, with a forced transient operating point (generated from $<)|' $@
	$(EDIT) '/rest_levels_channel\.spice/d' $@
	$(EDIT) 's/^\.control$$/.options itl1=1 gminsteps=0 srcsteps=0\n.control/' $@

build/review/fullscale_loose.sp: benches/fullscale.sp
	@mkdir -p $(@D)
	cp $< $@
	$(EDIT) '1s|$$|, at reltol 1e-4 and a 0.25 ns step (generated from $<)|' $@
	$(EDIT) 's/^\.options reltol=1e-5$$/.options reltol=1e-4/' $@
	$(EDIT) 's/^tran 0\.1n 1u 0 0\.1n$$/tran 0.25n 1u 0 0.25n/' $@

# The schematic core keeps its hierarchy, so its inner nets are xamp.tail where
# the extracted core has xamp_tail.
build/review/fullscale_schematic.sp: benches/fullscale.sp
	@mkdir -p $(@D)
	cp $< $@
	$(EDIT) '1s|$$|, core from its schematics (generated from $<)|' $@
	$(EDIT) 's/xcore\.x\(amp\|clamp\|fb\)_/xcore.x\1./g' $@

# REST LEVELS
# benches/rest_levels_channel.spice and rest_levels_blocks.spice give Newton the
# channel's nets at rest, taken at the corner whose supply is nearest the run's, so
# most operating points converge in a few iterations. A stale file costs only
# time, because every net is released before the solution: run this after a change
# to the circuits and commit both files.
comma := ,
REST_CORNERS := ss_hot tt ff_cold
REST_LEVELS := $(REST_CORNERS:%=build/review/rest_levels/spec/rest_levels/%/levels.txt)
REST_SOURCE = the review bench rest_levels at $(subst $() $(),$(comma) ,$(REST_CORNERS)), commit $$(git rev-parse --short HEAD)

rest-levels: netlists layout venv
	$(REVIEW) rest_levels --corner $(subst $() $(),$(comma),$(REST_CORNERS)) -j 2 --out build/review/rest_levels
	$(PYTHON) -m ilmint.rest benches/rest_levels_channel.spice "$(REST_SOURCE)" $(REST_LEVELS)
	$(PYTHON) -m ilmint.rest --blocks benches/rest_levels_blocks.spice "$(REST_SOURCE)" $(REST_LEVELS)

# CROSSINGS
# Outside CI. Transistors against passives and supply against temperature.
CROSSING_CORNERS := x_ss_lowrc_hot x_ss_lowrc_cold x_ff_highrc_cold x_ff_highrc_hot \
                    x_tt_cold_high_supply x_tt_hot_low_supply
CROSSING_BENCHES := fullscale linearity baseline stability noise decay ratio power startup overload

# A bench that gives no figure at a crossing is a finding, so the target goes on
# to the end and then fails on it. Corners run side by side, each in its own run
# folder, one ngspice thread each.
crossings: netlists layout venv
	rm -rf build/crossings
	@mkdir -p build/crossings
	$(MAKE) -j $(words $(CROSSING_CORNERS)) $(CROSSING_CORNERS:%=build/crossings/%.log)
	cat $(CROSSING_CORNERS:%=build/crossings/%.log) | tee build/crossings.log
	! grep -E 'exited with|gave no value|ngspice:' build/crossings.log

build/crossings/%.log:
	for bench in $(CROSSING_BENCHES); do \
	  $(REVIEW) cross_$$bench --corner $* --out build/crossings/$* 2>> build/crossings/$*.err | head -n 1; \
	done > $@
