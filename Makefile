# ---------------------------------------------------------------------------
# Makefile : netlists, benches, corners and the sign-off run
# ---------------------------------------------------------------------------
CONFIG   := signoff/blodrive.toml
CORE     := signoff/core.toml
CELLS    := input_ef output_stage offset_stage bias_mirror offset_buffer
LEAVES   := output_stage offset_stage bias_mirror
BENCHES  := sparam compression offset vce power pam4 ef_ac buffer_loop mirror_loop powerup cmstep model thermal_delay
CORNERS  := tt slow_cold slow_hot fast_cold
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
VENV     := build/venv
PYTHON   := $(VENV)/bin/python
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CORE_NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all venv netlist layout model eye extract typ corners crossed rlm offset headroom plots check test clean

all: netlist layout model

# ---------------------------------------------------------------------------
# Python venv
# ---------------------------------------------------------------------------
# Post steps, the model bench and the tests import numpy and scipy, and
# signoff runs them with the first python3 on PATH, so the venv comes first.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------
# xschem comments out the top cell's .subckt and .ends lines, so they are
# restored here for the decks that include the netlists directly.
netlist: venv $(NETLISTS) build/pam4_source.spice build/pam4.txt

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
extract: venv layout model doc/plots/layout.png
	signoff extract $(CORE) core
	signoff sim $(CORE) core_ac --corner tt --out $(RUNS)/core_ac
	signoff sim $(CONFIG) $(BENCHES) --corner tt --out $(RUNS)/extracted

# Picture for the README and the datasheet
doc/plots/layout.png: build/layout/core.gds
	$(KLAYOUT_PYTHON) layout/png.py $< $@

# PAM-4 drive: 0.18 Vppd at the pins is +/-0.09 V of EMF on each side
PAM4     := --period 35.714e-12 --settle 8
build/pam4_source.spice: blodrive/pam4.py | venv
	@mkdir -p build
	$(PYTHON) -m blodrive.pam4 pwl VPAMP sp spdc --low -0.09 --high 0.09 --edge 10e-12 $(PAM4) > $@
	$(PYTHON) -m blodrive.pam4 pwl VPAMN sn sndc --low 0.09 --high -0.09 --edge 10e-12 $(PAM4) >> $@

build/pam4.txt: blodrive/pam4.py | venv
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
# samples, the headroom tables at both control ends and the middle, and the
# offset bench over 60 samples, whose mean, sigma and worst ends are printed
# last with the margin of each end in sigma.
corners: netlist layout model
	$(SIM) $(BENCHES) --corner $(ALL) --out $(RUNS)/corners
	$(SIM) headroom --schematic --corner $(ALL) --at vofs=0.6,1.2,1.8 --out $(RUNS)/corners-headroom
	$(SIM) offset --corner $(ALL) --samples 60 --out $(RUNS)/corners-offset60
	@for log in $(RUNS)/corners-headroom/spec/headroom/*/post.log; do echo "=== headroom, $$log"; cat $$log; done
	@for log in $(RUNS)/corners/spec/vce/*/post.log; do echo "=== vce, $$log"; cat $$log; done
	@echo "=== offset over 60 samples, margin of each end in sigma"
	$(PYTHON) -m blodrive.spread $(RUNS)/corners-offset60/spec/offset $(CORNERS)

offset: netlist layout model
	$(SIM) offset --corner tt --out $(RUNS)/offset
	@for log in $(RUNS)/offset/spec/offset/tt*/post.log; do echo "=== $$log"; cat $$log; done

headroom: netlist layout model
	$(SIM) headroom --schematic --corner $(ALL) --at vofs=0.6,1.2,1.8 --out $(RUNS)/headroom
	@for log in $(RUNS)/headroom/spec/headroom/*/post.log; do echo "=== $$log"; cat $$log; done

# Crossed corners of sweeps/crossed.toml, never part of CI. A miss is
# reported and does not stop the target; rows of a single corner (gain_typ,
# power, pam4_typ) are printed at every crossing and mean nothing there.
CROSSED  := fast_slowpass_cold,fast_slowpass_hot,slow_fastpass_cold,slow_fastpass_hot,fast_hot_lowvdd,slow_cold_highvdd

crossed: netlist layout model
	-signoff sim sweeps/crossed.toml $(BENCHES) --corner $(CROSSED) --out $(RUNS)/crossed
	-signoff sim sweeps/crossed.toml headroom --schematic --corner $(CROSSED) --out $(RUNS)/crossed-headroom
	@cat $(RUNS)/crossed/spec/table.md

# PRBS13Q record on the transistors at every corner and both control ends,
# never part of CI. A run that printed no figures is listed as failed, and
# the target fails after the table.
RLM_VOFS := 0.6 1.2 1.8

rlm: netlist layout model build/prbs_source.spice build/prbs.txt
	rm -rf $(RUNS)/rlm
	-signoff sim sweeps/rlm.toml prbs --corner $(ALL) --at vofs=$(subst $(space),$(comma),$(RLM_VOFS)) --out $(RUNS)/rlm
	@status=0; printf '%-10s %6s %8s %10s\n' corner vofs rlm eye_ratio; \
	for corner in $(CORNERS); do for vofs in $(RLM_VOFS); do \
	  run=$(RUNS)/rlm/spec/prbs/$${corner}_vofs_$${vofs}; \
	  rlm=$$(awk '$$1 == "rlm" && $$2 == "=" { print $$3 }' $$run/post.log 2>/dev/null); \
	  eye=$$(awk '$$1 == "eye_ratio" && $$2 == "=" { print $$3 }' $$run/post.log 2>/dev/null); \
	  if [ -n "$$rlm" ] && [ -n "$$eye" ]; then printf '%-10s %6s %8.4f %10.4f\n' $$corner $$vofs $$rlm $$eye; \
	  else printf '%-10s %6s  failed, see %s\n' $$corner $$vofs $$run; status=1; fi; \
	done; done; exit $$status

# PRBS13Q pattern of the rlm sweep, 1 Vpp on node 'pattern', which
# benches/prbs.sp scales to 0.8 Vppd at the output. The .tran card runs four
# symbols past the last counted one, the latency range of the post step.
PRBS     := --period 35.714e-12 --settle 16 --prbs 512 --delay 35.714e-12

build/prbs_source.spice: blodrive/pam4.py | venv
	@mkdir -p build
	$(PYTHON) -m blodrive.pam4 pwl VPAT pattern 0 --low -0.5 --high 0.5 --edge 10e-12 --idle --tran 4 $(PRBS) > $@

build/prbs.txt: blodrive/pam4.py | venv
	@mkdir -p build
	$(PYTHON) -m blodrive.pam4 info $(PRBS) > $@

# Datasheet curves from the last corner run
plots: venv
	$(PYTHON) doc/plots.py $(RUNS)/corners/spec

# Model fit and PRBS13Q eye at tt, drawn beside the transistor eye
eye: netlist layout model
	$(SIM) model pam4 --corner tt --out $(RUNS)/eye
	@cat $(RUNS)/eye/spec/model/tt/command.log
	$(PYTHON) doc/plots.py --eye $(RUNS)/eye/spec

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test: venv
	$(PYTHON) -m pytest -q tests

check: netlist layout model test
	@status=0; \
	signoff run $(CORE) || status=$$?; \
	signoff run $(CONFIG) || status=$$?; \
	echo "=== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
