CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim signoff/gasket_octet.toml

.PHONY: all typical test pytest signoff hrr-quarter-cb hrr-wide-switch halving-record

all: typical

# whole circuit at the typical corner, 600 mhz
typical:
	$(SIM) hrr --corner tt --samples 0
	$(SIM) lo --corner tt --samples 0 --at flo=600e6

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# recorded outside ci, results committed whether they pass or fail
hrr-quarter-cb:
	$(SIM) hrr --corner tt --samples 0 --at cb_scale=0.25 --out build/recorded/quarter_cb | tee doc/runs/hrr_quarter_cb.txt

hrr-wide-switch:
	$(SIM) hrr --corner ss_cold --samples 0 --at unit_scale=4 --out build/recorded/wide_switch | tee doc/runs/hrr_wide_switch.txt

# the halving rule: the lo bench at its own settings and with reltol, step and maxstep halved
halving-record:
	$(SIM) lo --corner tt --samples 0 --at flo=600e6 --out build/recorded/lo_full_step | tee doc/runs/halving.txt
	signoff sim records/halving.toml lo --corner tt --samples 0 --at flo=600e6 --at step=5e-12 --out build/recorded/lo_half_step | tee -a doc/runs/halving.txt
