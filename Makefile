CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim signoff/gasket_octet.toml

.PHONY: all typical test pytest signoff hrr-quarter-cb hrr-wide-switch halving-record halving-startup lo-core-record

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

# the start-up bench at its 20 ps step and maxstep and at 10 ps
halving-startup:
	$(SIM) startup --corner ss_cold --samples 0 -j 4 --at band=0 --at start=0,1 --at step=20e-12,10e-12 --out build/recorded/startup_step | tee doc/runs/halving_startup.txt

# lo core over the band and the corners: the corrector alone on an exact drive and on the
# ring's pattern, then the lo chain with the loop held mid-range and closed from each end
RECORD_AT := --corner tt,ss_cold,ff_hot --samples 0 -j 6 --at flo=470e6,600e6,862e6

lo-core-record:
	signoff sim records/lo_core.toml corrector_drive $(RECORD_AT) --at e=0,3 --out build/recorded/corrector | tee doc/runs/lo_core_corrector.txt
	signoff sim records/lo_core.toml lo_core $(RECORD_AT) --at hold=1 --out build/recorded/lo_core_open | tee doc/runs/lo_core_open.txt
	signoff sim records/lo_core.toml lo_core $(RECORD_AT) --at ctrl_start=0,1 --out build/recorded/lo_core_closed | tee doc/runs/lo_core_closed.txt
