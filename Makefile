CONFIG := signoff/holdwin.toml
CELLS := clkbuf delay switch gm integrator bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BENCHES := channel bandwidth sfdr noise hold window offset
CORNERS := typ slow_cold slow_hot fast_cold fast_hot
CORNER ?=
TEMP ?=

# corner filter for make corners: CORNER matches the process side, TEMP the temperature
corner_temp = $(if $(filter typ,$(1)),27,$(if $(findstring cold,$(1)),0,85))
SELECTED := $(foreach c,$(CORNERS),$(if $(and $(if $(CORNER),$(findstring $(CORNER),$(c)),x),$(if $(TEMP),$(filter $(TEMP),$(call corner_temp,$(c))),x)),$(c)))

.PHONY: all netlist gds typ corners mc offset-contributors test layout model model-parameters model-check datasheet linearity-long clean

all: netlist

netlist: $(NETLISTS) build/netlist/core.spice

gds: build/gds/core.gds

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist --netlist_filename $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit $*"; rm -f $@; exit 1; }

TYP_BANDWIDTH := build/typ/spec/bandwidth/typ
TYP_VIEW := the extracted core with the other blocks as schematics
TYP_RUN := the bandwidth bench of make typ at typ, $(TYP_VIEW)

typ: netlist build/gds/core.gds
	signoff sim $(CONFIG) channel bandwidth --corner typ --out build/typ
	python3 scripts/plot_window_response.py $(TYP_BANDWIDTH)/bandwidth.csv \
		--ti-ps "$$(awk '$$1 == "ti_ps" {print $$3}' $(TYP_BANDWIDTH)/post.log)" \
		--t-edge-ps "$$(awk '$$1 == "t_edge_ps" {print $$3}' $(TYP_BANDWIDTH)/post.log)" \
		--run "$(TYP_RUN)" -o doc/window_response.png

corners: netlist build/gds/core.gds
	@test -n "$(SELECTED)" || { echo "no corner matches CORNER=$(CORNER) TEMP=$(TEMP)"; exit 1; }
	signoff sim $(CONFIG) $(BENCHES) --corner $(subst $(space),$(comma),$(strip $(SELECTED))) --samples 0 --out build/corners

mc: netlist build/gds/core.gds
	signoff sim $(CONFIG) offset offset_drawn --corner typ --samples 30 --out build/mc

# each device group's share of the offset, from the first ten samples of make mc
offset-contributors: mc
	python3 scripts/offset_contributors.py build/mc/spec/offset --samples 10 --out build/offset_contributors

test:
	python3 -m pytest -q tests

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

build/netlist/core.spice: cells/core.spice build/netlist/gm.spice build/netlist/switch.spice build/netlist/integrator.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
		build/netlist/gm.spice build/netlist/switch.spice build/netlist/integrator.spice cells/core.spice > $@

# magic exits with 0 after a script error, so the log and the written file are checked instead
build/gds/core.gds: layout/core.tcl layout/pcells.py
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/core.tcl > magic.log 2>&1; \
		if test -s $(CURDIR)/$@ && grep -q "^core written" magic.log && ! grep -q "Error\|I/O error" magic.log; \
		then :; else tail -20 magic.log; rm -f $(CURDIR)/$@; exit 1; fi

doc/core_layout.png: build/gds/core.gds scripts/plot_layout.py
	python3 scripts/plot_layout.py $< -o $@ --title "Holdwin core: gm, switch and integrator"

layout: build/netlist/core.spice build/gds/core.gds doc/core_layout.png
	signoff run signoff/core.toml

# the model runs on one simulation thread; the C++ is built at -O2, which halves the run time of
# Verilator's default -Os, and --sched-zero-delay keeps the zero low phase of a 1 fs input step
MODEL_BINARY := build/model/Vholdwin_harness

$(MODEL_BINARY): $(wildcard model/*.sv)
	@mkdir -p build/model
	verilator --binary --timing -Wall --sched-zero-delay -CFLAGS -O2 \
		--top-module harness --prefix Vholdwin_harness --Mdir build/model $^

.PHONY: model-binary
model-binary: $(MODEL_BINARY)

MODEL_PARAMETERS := $(CORNERS:%=model/parameters/%.params)

# 10241 cycles in 8192 periods, the coherent tone nearest 5 GHz
model: model-binary
	python3 scripts/model_run.py --parameters model/parameters/typ.params --frequency 5.00048828125e9 --periods 8192

# the model bench's own fit at every corner, kept as the parameters that the model ships with; a
# corner whose bench misses a row still gives its fit, and one that gives none stops the copy
model-parameters: netlist build/gds/core.gds model-binary
	-signoff sim $(CONFIG) model --corner $(subst $(space),$(comma),$(CORNERS)) --out build/model_fit
	@mkdir -p model/parameters
	for corner in $(CORNERS); do \
		cp build/model_fit/spec/model/$$corner/model.params model/parameters/$$corner.params || exit 1; \
	done

linearity-long: model-parameters
	python3 scripts/linearity_long.py --parameters $(MODEL_PARAMETERS) \
		--csv doc/linearity_long.csv --png doc/linearity_long.png

# the model bench's fit at typ held to the parameter ranges over corners; a missed row of the
# bench does not stop it, since only the fitted parameters are judged here
model-check: netlist build/gds/core.gds model-binary
	-signoff sim $(CONFIG) model --corner typ --out build/model_check
	python3 scripts/model_ranges.py build/model_check/spec/model/typ/model.params $(MODEL_PARAMETERS)

# from the last signoff run of both configurations and the long linearity record
datasheet:
	python3 scripts/datasheet.py --holdwin-run build/signoff/holdwin --core-run build/signoff/core \
		--linearity doc/linearity_long.csv --parameters model/parameters --out doc/datasheet.md

clean:
	rm -rf build

comma := ,
empty :=
space := $(empty) $(empty)
