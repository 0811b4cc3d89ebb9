CELLS := ilmint_network ilmint_integrator ilmint_feedback ilmint_replica \
         ilmint_servo ilmint_x1 ilmint_x8 ilmint_bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/ilmint.toml
PYTHON ?= python3

.PHONY: all netlists test signoff sim review-s1 review-s2 review-s3 review-s4 review-s5 \
        charge-tolerance clean

all: netlists

netlists: $(NETLISTS)

# xschem writes the top cell's .subckt as a comment unless top_is_subckt is set.
# undo_type memory keeps parallel runs from clashing on the undo files.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@grep -q '^\.subckt $*' $@ || { echo "$@: no live .subckt"; rm -f $@; exit 1; }

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

sim: netlists
	signoff sim $(CONFIG) fullscale --corner tt
	$(PYTHON) -m ilmint.plot build/signoff/ilmint.sim.fullscale/spec/fullscale/tt build/fullscale_tt.png

clean:
	rm -rf build
