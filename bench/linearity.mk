# Large-signal sweeps of the whole receiver, run by hand (make linearity)

LINEARITY := build/linearity
LINEARITY_CONFIG := signoff/dev_linearity.toml
LINEARITY_CORNERS := tt,slow_hot,slow_cold,fast_cold
# dBm; the tone run at -50 dBm is the small-signal reference of both sweeps
TONE_LEVELS := -50,-9,-6,-3,0
BLOCKER_LEVELS := -9,-6,-3
TWO_TONE_LEVELS := -24,-17,-10
SIM_TIME := /usr/bin/time -f "%U %S"

.PHONY: linearity

# Two lanes of one ngspice run each: the blocker sweep beside the tone sweep
# and then the two-tone sweep. Records are judged afterwards by sweep.py, so a
# lane that fails still leaves its runs to be reported.
linearity: all
	mkdir -p $(LINEARITY)
	( $(SIM_TIME) -o $(LINEARITY)/blocker.cpu signoff sim $(LINEARITY_CONFIG) sweep_blocker \
	    --corner $(LINEARITY_CORNERS) --at blocker=$(BLOCKER_LEVELS) -j 1 --out $(LINEARITY)/blocker \
	    > $(LINEARITY)/blocker.log 2>&1 ) & \
	( $(SIM_TIME) -o $(LINEARITY)/tone.cpu signoff sim $(LINEARITY_CONFIG) sweep_tone \
	    --corner $(LINEARITY_CORNERS) --at level=$(TONE_LEVELS) -j 1 --out $(LINEARITY)/tone \
	    > $(LINEARITY)/tone.log 2>&1; \
	  $(SIM_TIME) -o $(LINEARITY)/two_tone.cpu signoff sim $(LINEARITY_CONFIG) sweep_two_tone \
	    --corner tt --at level=$(TWO_TONE_LEVELS) -j 1 --out $(LINEARITY)/two_tone \
	    > $(LINEARITY)/two_tone.log 2>&1 ) & \
	wait
	$(PYTHON) bench/linearity/sweep.py $(LINEARITY) | tee $(LINEARITY)/summary.txt
	$(DATASHEET_PYTHON) doc/blocker_curve.py $(LINEARITY)/sweep.csv doc/datasheet_blocker.png
