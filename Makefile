# meigar constant-gm bias generator

PYTHON ?= python3
CONFIG = signoff/cgm_bias.toml
CORNERS = tt,ss_1p08V_m40C,ff_1p32V_125C,ss_1p08V_m40C_rlow

.PHONY: test unit view view-fit layout signoff picture plots pending gmr dr1 robust supply-events crossed mismatch noise clean FORCE

MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN = replica error_amp startup

test: view unit pending layout signoff

# Compile the behavioural view
view: build/va/cgm_bias.osdi

build/va/cgm_bias.osdi: va/cgm_bias.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# Draw each cell in batch Magic, in a folder of its own
layout: $(foreach cell,$(DRAWN),build/layout/$(cell)/$(cell).gds)

build/layout/%.gds: FORCE
	@mkdir -p $(dir $@)
	@echo "layout: drawing $(notdir $*)"
	cd $(dir $@) && timeout 300 magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$(notdir $*).tcl </dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@test -s $@ || { echo "layout: magic wrote no $@"; exit 1; }
	klayout -b -r layout/extblock.py -rd gds=$@

unit:
	$(PYTHON) -m pytest -q tests

signoff: view
	signoff run $(CONFIG)
	signoff run signoff/servo_core.toml
	signoff run signoff/headroom.toml

# Picture of the drawn core for the documents
picture: layout
	klayout -zz -r layout/picture.py -rd out=doc/servo_core_layout.png

# Datasheet curves from the last make signoff
plots:
	$(PYTHON) doc/plots.py

pending:
	@echo "Open items in signoff/pending:"
	@cat signoff/pending

gmr: view
	signoff sim $(CONFIG) gmr --corner tt --samples 0
	@grep -h "^gmr = " build/signoff/cgm_bias.sim.gmr/spec/gmr/tt/command.log

dr1: view
	signoff sim $(CONFIG) sweep recover --corner $(CORNERS) --at vdd=1.08,1.32

# Supply steps, dips, drops and a 1 ms ramp on the drawn core
robust: layout view
	signoff sim $(CONFIG) supply_events slow_ramp recover --corner $(CORNERS) --at temp=-40,125

# Brown-outs to every level below the supply and a slow drop, on the drawn core
supply-events: layout view
	$(PYTHON) benches/supply_events.py

# Each block's shortest bench at the crossings of the specification's ranges
CROSSED = ff_1p08V_125C_rhigh,sf_m40C,sf_125C,fs_m40C,fs_125C,ff_1p32V_125C_cwcs,ss_1p08V_m40C_cbcs

crossed: layout view
	signoff sim benches/crossed/cgm_bias.toml gmr loop startup --corner $(CROSSED) --at vdd=1.08,1.32 --samples 0
	signoff sim benches/crossed/headroom.toml gmr --corner $(CROSSED) --at vdd=1.08,1.32 --samples 0
	signoff sim benches/crossed/servo_core.toml amp_open startup_cell --corner $(CROSSED)

# Break gmr_mismatch down by device group, on copies under build/mismatch
mismatch: view
	$(PYTHON) benches/mismatch.py

# Break the slice current noise down by device group, on the schematic
noise: view
	$(PYTHON) benches/noise_breakdown.py

# Fit the behavioural view's parameters to transistor runs of the drawn core
VIEW_TEMPS = -40,-7,26,59,92,125

view-fit: layout view
	signoff sim $(CONFIG) gmr supply --corner $(CORNERS) --at vdd=1.08,1.32 --at temp=$(VIEW_TEMPS) --samples 0 -j 2 --out build/view/fit/points
	signoff sim $(CONFIG) startup output --corner $(CORNERS) --samples 0 -j 2 --out build/view/fit/corners
	$(PYTHON) tools/fit_view.py --points build/view/fit/points --corners build/view/fit/corners --out va/cgm_bias.lib

clean:
	rm -rf build
