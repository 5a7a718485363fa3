# ---------------------------------------------------------------------------
# Makefile : netlists, benches, corners and the sign-off run
# ---------------------------------------------------------------------------
CONFIG   := signoff/blodrive.toml
CORE     := signoff/core.toml
CELLS    := input_ef output_stage offset_stage bias_mirror offset_buffer
LEAVES   := output_stage offset_stage bias_mirror
BENCHES  := sparam compression offset vce power pam4 ef_ac buffer_loop mirror_loop powerup model
CORNERS  := tt slow_cold slow_hot fast_cold
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON   ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CORE_NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlist layout model eye extract typ corners crossed offset headroom plots check test clean

all: netlist layout model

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

# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------
# Compiled once here, never inside a bench, because the corners run side by
# side and every run loads the file at its start ([spice] osdi).
model: build/model/blodrive.osdi

build/model/blodrive.osdi: model/blodrive.va
	@mkdir -p build/model
	openvaf $< -o $@

# ---------------------------------------------------------------------------
# Layout of the core
# ---------------------------------------------------------------------------
# Devices come from the kit's KLayout PCells, the wiring from Magic. The
# core's LVS schematic is its three leaves under spice/core.spice.
layout: build/layout/core.gds build/layout/core_schematic.spice

build/layout/devices.gds: layout/devices.py $(CORE_NETLISTS)
	@mkdir -p build/layout
	$(KLAYOUT_PYTHON) layout/devices.py $(CORE_NETLISTS) --out $@

build/layout/core.gds: build/layout/devices.gds $(wildcard layout/*.tcl)
	rm -f build/layout/core.gds build/layout/core.mag
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > build/layout/magic.log 2>&1 < /dev/null
	@if grep -n -i -E '^(error|.*not found|.*unknown|invalid command)' build/layout/magic.log; then \
	  echo "layout: Magic reported the errors above (build/layout/magic.log)"; exit 1; fi
	$(KLAYOUT_PYTHON) layout/png.py $@ build/layout/core.png

build/layout/core_schematic.spice: $(CORE_NETLISTS) spice/core.spice
	@mkdir -p build/layout
	cat $(CORE_NETLISTS) spice/core.spice | grep -v -i '^\.end$$' > $@

# Extracted core, its picture, then the core's own bench and the lane's
# benches on it at tt
extract: layout model doc/plots/layout.png
	signoff extract $(CORE) core
	signoff sim $(CORE) core_ac --corner tt --out $(RUNS)/core_ac
	signoff sim $(CONFIG) $(BENCHES) --corner tt --out $(RUNS)/extracted

# Picture for the README and the datasheet
doc/plots/layout.png: build/layout/core.gds
	$(KLAYOUT_PYTHON) layout/png.py $< $@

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

# The headroom table groups devices by their schematic names, which the
# extracted core does not keep, so it runs on the schematic.
typ: netlist layout model
	$(SIM) $(BENCHES) --corner tt --out $(RUNS)/typ
	$(SIM) headroom --schematic --corner tt --out $(RUNS)/typ-headroom
	@cat $(RUNS)/typ-headroom/spec/headroom/tt/post.log

# Every bench at every corner, the offset rows with their eight mismatch
# samples, the headroom tables at both offset ends and the middle, and the
# offset bench over 30 samples, whose worst ends are printed last.
corners: netlist layout model
	$(SIM) $(BENCHES) --corner $(ALL) --out $(RUNS)/corners
	$(SIM) headroom --schematic --corner $(ALL) --at vofs=0.6,1.2,1.8 --out $(RUNS)/corners-headroom
	$(SIM) offset --corner $(ALL) --samples 30 --out $(RUNS)/corners-offset30
	@for log in $(RUNS)/corners-headroom/spec/headroom/*/post.log; do echo "=== headroom, $$log"; cat $$log; done
	@for log in $(RUNS)/corners/spec/vce/*/post.log; do echo "=== vce, $$log"; cat $$log; done
	@echo "=== offset over 30 samples, worst sample at each end"
	@for corner in $(CORNERS); do \
	  cat $(RUNS)/corners-offset30/spec/offset/$${corner}_sample_*/post.log | \
	  awk -v corner=$$corner '$$1 == "offset_max_v" { if (high == "" || $$3 < high) high = $$3 } \
	    $$1 == "offset_min_v" { if (low == "" || $$3 > low) low = $$3; count++ } \
	    END { printf "%-10s %3d samples  offset_max_v >= %.4f V  offset_min_v <= %.4f V\n", corner, count, high, low }'; \
	done

offset: netlist layout model
	$(SIM) offset --corner tt --out $(RUNS)/offset
	@for log in $(RUNS)/offset/spec/offset/tt*/post.log; do echo "=== $$log"; cat $$log; done

headroom: netlist layout model
	$(SIM) headroom --schematic --corner $(ALL) --at vofs=0.6,1.2,1.8 --out $(RUNS)/headroom
	@for log in $(RUNS)/headroom/spec/headroom/*/post.log; do echo "=== $$log"; cat $$log; done

# Crossed corners of signoff/crossed.toml, never part of CI. A miss is
# reported and does not stop the target; rows of a single corner (gain_typ,
# power, pam4_typ) are printed at every crossing and mean nothing there.
CROSSED  := fast_slowpass_cold,fast_slowpass_hot,slow_fastpass_cold,slow_fastpass_hot,fast_hot_lowvdd,slow_cold_highvdd

crossed: netlist layout model
	-signoff sim signoff/crossed.toml $(BENCHES) --corner $(CROSSED) --out $(RUNS)/crossed
	-signoff sim signoff/crossed.toml headroom --schematic --corner $(CROSSED) --out $(RUNS)/crossed-headroom
	@cat $(RUNS)/crossed/spec/table.md

# Datasheet curves from the last corner run
plots:
	$(PYTHON) doc/plots.py $(RUNS)/corners/spec

# Model fit and PRBS13Q eye at tt, drawn beside the transistor eye
eye: netlist layout model
	$(SIM) model pam4 --corner tt --out $(RUNS)/eye
	@cat $(RUNS)/eye/spec/model/tt/command.log
	$(PYTHON) doc/plots.py --eye $(RUNS)/eye/spec

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

check: netlist layout model test
	@status=0; \
	signoff run $(CORE) || status=$$?; \
	signoff run $(CONFIG) || status=$$?; \
	echo "=== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
