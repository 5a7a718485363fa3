# ---------------------------------------------------------------------------
# Makefile : netlists, benches, corners and the sign-off run
# ---------------------------------------------------------------------------
CONFIG   := signoff/blodrive.toml
CELLS    := input_ef output_stage offset_stage bias_mirror offset_buffer
BENCHES  := sparam compression offset vce power pam4 ef_ac buffer_loop mirror_loop
CORNERS  := tt slow_cold slow_hot fast_cold
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON   ?= python3
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist typ corners offset headroom plots check test clean

all: netlist

# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------
# xschem comments out the top cell's .subckt and .ends lines, so they are
# restored here for the decks that include the netlists directly.
netlist: $(NETLISTS) build/pam4_source.spice build/pam4.txt

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' $@
	grep -q '^\.subckt $*' $@

# PAM-4 drive: 0.18 Vppd at the pins is +/-0.09 V of EMF on each side
PAM4     := --period 35.714e-12 --settle 8
build/pam4_source.spice: blodrive/pam4.py
	@mkdir -p build
	$(PYTHON) -m blodrive.pam4 pwl VPAMP sp spdc --low -0.09 --high 0.09 --edge 10e-12 $(PAM4) > $@
	$(PYTHON) -m blodrive.pam4 pwl VPAMN sn sndc --low 0.09 --high -0.09 --edge 10e-12 $(PAM4) >> $@

build/pam4.txt: blodrive/pam4.py
	@mkdir -p build
	$(PYTHON) -m blodrive.pam4 info $(PAM4) > $@

# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------
SIM      := signoff sim $(CONFIG)
empty    :=
space    := $(empty) $(empty)
comma    := ,
ALL      := $(subst $(space),$(comma),$(strip $(CORNERS)))
RUNS     := build/signoff

typ: netlist
	$(SIM) $(BENCHES) headroom --corner tt --out $(RUNS)/typ
	@cat $(RUNS)/typ/spec/headroom/tt/post.log

# Every bench at every corner, the offset rows with their eight mismatch
# samples, then the headroom tables and the highest Vce of each device.
corners: netlist
	$(SIM) $(BENCHES) headroom --corner $(ALL) --out $(RUNS)/corners
	@for corner in $(CORNERS); do \
	  echo "=== headroom at $$corner"; cat $(RUNS)/corners/spec/headroom/$$corner/post.log; \
	  for log in $(RUNS)/corners/spec/vce/$${corner}_*/post.log; do echo "=== vce, $$log"; cat $$log; done; \
	done

offset: netlist
	$(SIM) offset --corner tt --out $(RUNS)/offset
	@for log in $(RUNS)/offset/spec/offset/tt*/post.log; do echo "=== $$log"; cat $$log; done

headroom: netlist
	$(SIM) headroom --corner $(ALL) --out $(RUNS)/headroom
	@for corner in $(CORNERS); do \
	  echo "=== headroom at $$corner"; cat $(RUNS)/headroom/spec/headroom/$$corner/post.log; \
	done

# Datasheet curves from the last corner run (needs matplotlib)
plots:
	$(PYTHON) doc/plots.py $(RUNS)/corners/spec

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

check: netlist test
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "=== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
