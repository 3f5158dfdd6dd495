# meigar constant-gm bias generator

PYTHON ?= python3
CONFIG = signoff/cgm_bias.toml

.PHONY: test unit layout signoff pending gmr dr1 mismatch clean FORCE

MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN = replica error_amp startup

test: unit pending layout signoff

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

signoff:
	signoff run $(CONFIG)

pending:
	@echo "Open items in signoff/pending:"
	@cat signoff/pending

gmr:
	signoff sim $(CONFIG) gmr --corner tt --samples 0
	@grep -h "^gmr = " build/signoff/cgm_bias.sim.gmr/spec/gmr/tt/command.log

dr1:
	signoff sim $(CONFIG) sweep recover --corner tt,ss_1p08V_m40C,ff_1p32V_125C,ss_1p08V_m40C_rlow --at vdd=1.08,1.32

# Break gmr_mismatch down by device group, on copies under build/mismatch
mismatch:
	$(PYTHON) benches/mismatch.py

clean:
	rm -rf build
