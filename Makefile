CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim signoff/gasket_octet.toml

# the 1.08 V rows bring their own supply, temperature and lo frequency into every signoff sim
# of the lo and hrr benches, so the records below pin a corner's own values
pins = $(shell python3 benches/corner_pins.py $(1) $(2))
TT := --corner tt $(call pins,signoff/gasket_octet.toml,tt)
SS_COLD := --corner ss_cold $(call pins,signoff/gasket_octet.toml,ss_cold)
HRR_FLO := --at flo=600e6

.PHONY: all typical test pytest signoff sequencer flow mixer-noise model-sweep hrr-quarter-cb hrr-wide-switch halving-record halving-startup lo-core-record crossed-corners block-mismatch

all: typical

# whole circuit at the typical corner, 600 mhz. every bench that holds the corrector simulates
# its drawn layout, so this and the records below draw it first. signoff sim exits non-zero
# while a row of its bench is open, so the hrr line may fail and the lo run must still follow
typical: layout
	-$(SIM) hrr $(TT) $(HRR_FLO) --samples 0
	$(SIM) lo $(TT) --samples 0 --at flo=600e6

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# the drawn corrector, from the kit's pcells; signoff judges the gds that this writes
.PHONY: layout
signoff: layout
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/corrector.py

# the sequencer's benches and its flow, each a command bench with no corners
sequencer:
	$(SIM) sequencer --corner tt --samples 0

flow:
	$(SIM) flow --corner tt --samples 0

# recorded outside ci, results committed whether they pass or fail
hrr-quarter-cb: layout
	$(SIM) hrr $(TT) $(HRR_FLO) --samples 0 --at cb_scale=0.25 --out build/recorded/quarter_cb | tee doc/runs/hrr_quarter_cb.txt

hrr-wide-switch: layout
	$(SIM) hrr $(SS_COLD) $(HRR_FLO) --samples 0 --at unit_scale=4 --out build/recorded/wide_switch | tee doc/runs/hrr_wide_switch.txt

# output noise of the mixer frozen in each lo slot, an estimate because ngspice has no
# periodic noise analysis
mixer-noise:
	signoff sim records/mixer_noise.toml mixer_noise --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/recorded/mixer_noise | tee doc/runs/mixer_noise.txt

# the mixer model over band, phase, duty, cell weight, c_b and edge time on idealised gates,
# with the switch table and passives of an hrr run at tt
model-sweep: layout
	$(SIM) hrr $(TT) $(HRR_FLO) --samples 0 --out build/recorded/model_sweep
	python3 -m model.sweep --block build/recorded/model_sweep/spec/hrr/tt --vdd 1.2 --text doc/runs/model_sweep.txt --plot doc/model_sweep.png

# the halving rule: the lo bench at its own settings and with reltol, step and maxstep halved
halving-record: layout
	$(SIM) lo $(TT) --samples 0 --at flo=600e6 --out build/recorded/lo_full_step | tee doc/runs/halving.txt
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

# each block's shortest bench once at supply and temperature crossed against the process, and at
# ss_cold and ff_hot with the passives swapped; a failed run is part of the record, and the pipe
# into tee keeps make going past it. hrr runs one corner at a time because each run starts its
# three tone decks at once.
CROSSED := signoff sim records/crossed.toml
comma := ,
empty :=
space := $(empty) $(empty)
CROSSED_CORNERS := ss_high_cold ss_low_hot ff_low_hot ff_high_cold ss_cold_bcs ff_hot_wcs
CROSSED_AT := --corner $(subst $(space),$(comma),$(CROSSED_CORNERS)) --samples 0
CROSSED_LOG := doc/runs/crossed_corners.txt

crossed-corners: layout
	echo "make crossed-corners, records/crossed.toml, every run printed as it came" > $(CROSSED_LOG)
	$(CROSSED) inbuf_loop $(CROSSED_AT) -j 4 --out build/recorded/crossed_inbuf_loop 2>&1 | tee -a $(CROSSED_LOG)
	$(CROSSED) track_step $(CROSSED_AT) -j 4 --out build/recorded/crossed_track_step 2>&1 | tee -a $(CROSSED_LOG)
	$(CROSSED) startup $(CROSSED_AT) -j 4 --at band=0 --at start=0 --out build/recorded/crossed_startup 2>&1 | tee -a $(CROSSED_LOG)
	$(CROSSED) readout $(CROSSED_AT) -j 4 --at pair=3 --out build/recorded/crossed_readout 2>&1 | tee -a $(CROSSED_LOG)
	for corner in $(CROSSED_CORNERS); do \
		$(CROSSED) lo --corner $$corner $$(python3 benches/corner_pins.py records/crossed.toml $$corner) --samples 0 -j 2 \
			--at flo=470e6,862e6 --out build/recorded/crossed_lo/$$corner 2>&1 | tee -a $(CROSSED_LOG); \
	done
	for corner in $(CROSSED_CORNERS); do \
		$(CROSSED) hrr --corner $$corner $$(python3 benches/corner_pins.py records/crossed.toml $$corner) $(HRR_FLO) --samples 0 -j 1 \
			--out build/recorded/crossed_hrr/$$corner 2>&1 | tee -a $(CROSSED_LOG); \
	done

# each phase's spacing sigma under 30 mismatch samples at ss_cold and 862 mhz, the
# corrector (read at c0..c7) and the lo buffers each on an exact eight-phase drive
block-mismatch:
	echo "make block-mismatch, schematic, ss_cold, 862 MHz, samples 1 to 30" > doc/runs/block_mismatch.txt
	/usr/bin/time -f "corrector_drive: %e s elapsed, %U s user CPU" signoff sim records/lo_core.toml corrector_drive --corner ss_cold --samples 30 -j 3 --at flo=862e6 --out build/recorded/corrector_mismatch 2>&1 | tee -a doc/runs/block_mismatch.txt
	python3 benches/block_sigma.py build/recorded/corrector_mismatch/spec/corrector_drive --budget 0.25 --name corrector | tee -a doc/runs/block_mismatch.txt
	/usr/bin/time -f "lobuf_drive: %e s elapsed, %U s user CPU" signoff sim records/lo_core.toml lobuf_drive --corner ss_cold --samples 30 -j 3 --at flo=862e6 --out build/recorded/lobuf_mismatch 2>&1 | tee -a doc/runs/block_mismatch.txt
	python3 benches/block_sigma.py build/recorded/lobuf_mismatch/spec/lobuf_drive --budget 0.35 --name "lo buffers" | tee -a doc/runs/block_mismatch.txt
