# meigar constant-gm bias generator

PYTHON ?= python3
CONFIG = signoff/cgm_bias.toml

.PHONY: test unit signoff pending gmr dr1 clean

test: unit pending signoff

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

clean:
	rm -rf build
