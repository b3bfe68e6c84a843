CONFIG := signoff/neuron.toml
PYTHON ?= python3
CORNER ?= tt
BENCHES := trim main burst sweep detector mirror leak pulse powerup supply

.PHONY: all trimmed test unit signoff powerup-late crossings currents detector-law plots clean $(BENCHES)

all: trimmed

# The neuron trimmed and firing at typical: the trim search, then the charge to fire.
trimmed:
	signoff sim $(CONFIG) trim --corner tt --samples 0 --at vdd=1.2 --at temp=27
	signoff sim $(CONFIG) main --corner tt --samples 0

# Everything CI runs: the measurement code's tests, then the whole sign-off.
test: unit signoff

unit:
	$(PYTHON) -m unittest discover -s tests -v

signoff:
	signoff run $(CONFIG)

# One bench at one corner while designing: make pulse CORNER=ss (the trim bench at 27 C and 1.2 V)
trim:
	signoff sim $(CONFIG) trim --corner $(CORNER) --samples 0 --at vdd=1.2 --at temp=27

$(filter-out trim,$(BENCHES)):
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# Power-up with the reference brought 40 us after the ramp, at the five corners (outside CI).
# The deck is not part of the sign-off configuration, so it runs from one that includes it.
LATE_CONFIG := build/powerup_late.toml
powerup-late:
	mkdir -p build
	printf 'include = "$(CONFIG)"\n\n[[bench]]\nname = "powerup_late"\ndeck = "benches/powerup_late.sp"\ncell = ["bias", "syn_mirror", "leak", "detector", "latch", "delay", "por"]\n' > $(LATE_CONFIG)
	signoff sim $(LATE_CONFIG) powerup_late --corner tt,ss,ff,ss_cold,ff_hot --samples 0 --out build/signoff/powerup_late

# Each block's shortest bench once at four crossings of the corners, outside CI (doc/crossings.md).
# The crossings are extra corners of a configuration that includes the sign-off's; one bench runs
# at a time on at most 3 cores.
CROSS_CONFIG := build/crossings.toml
CROSS_BENCHES := leak mirror detector pulse powerup
CROSS_CORNERS := slow_cold,fast_hot_low,ss_bcs,ff_wcs
define CROSS_TOML
include = "$(CONFIG)"

# slow and cold, the passives of ss (the same point as ss_cold)
[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.08
temp = 0
res = "wcs"
cap = "wcs"
hbt = "wcs"

# fast and hot at the low supply, the passives of ff
[[corner]]
name = "fast_hot_low"
process = "ff"
vdd = 1.08
temp = 70
res = "bcs"
cap = "bcs"
hbt = "bcs"

# slow MOS with fast passives, at the supply and temperature of ss
[[corner]]
name = "ss_bcs"
process = "ss"
vdd = 1.08
temp = 70
res = "bcs"
cap = "bcs"
hbt = "bcs"

# fast MOS with slow passives, at the supply and temperature of ff
[[corner]]
name = "ff_wcs"
process = "ff"
vdd = 1.32
temp = 0
res = "wcs"
cap = "wcs"
hbt = "wcs"
endef
export CROSS_TOML

crossings:
	mkdir -p build
	printf '%s\n' "$$CROSS_TOML" > $(CROSS_CONFIG)
	status=0; for bench in $(CROSS_BENCHES); do \
	  signoff sim $(CROSS_CONFIG) $$bench --corner $(CROSS_CORNERS) --samples 0 -j 3 \
	    --out build/signoff/crossings/$$bench || status=1; \
	done; exit $$status

# Static current of each block at tt, the neuron idle after power-up (outside CI; datasheet table).
CURRENTS_CONFIG := build/currents.toml
currents:
	mkdir -p build
	printf 'include = "$(CONFIG)"\n\n[[bench]]\nname = "currents"\ndeck = "benches/currents.sp"\ncell = ["bias", "syn_mirror", "leak", "detector", "latch", "delay", "por"]\n' > $(CURRENTS_CONFIG)
	signoff sim $(CURRENTS_CONFIG) currents --corner tt --samples 0 --out build/signoff/currents

# Detector trim law at tt, ss and ff, 0, 27 and 70 C, 1.2 V (outside CI): switching point,
# stage currents, charge to fire for all 16 codes, at 200 nA, and after a frame reset, by the
# sign-off's sim command (benches/detector_law.sp, one run a point, LAW_JOBS at once). The config
# is written here: the project's solver options and a library of bias, detector and latch copied
# into LAW_DIR/cells, so that DETECTOR and MIM_SIDE choose the detector and the membrane MIM: the
# neuron's by default, or the third trim-law attempt's candidate with
# DETECTOR=doc/notes/trim-law-3-detector.spice MIM_SIDE=7.8u LAW_DIR=build/law3. The history runs'
# measures of det2's fall and second rise may find nothing (a detector still tripped at the
# release): the deck prints those figures negative, so they are listed as may_fail.
DETECTOR ?= cells/detector.spice
MIM_SIDE ?= 9.7u
LAW_DIR ?= build/detector_law
LAW_JOBS ?= 8
LAW_LINES := ^(law|charge|fast|history) 

detector-law:
	rm -rf $(LAW_DIR) && mkdir -p $(LAW_DIR)/cells
	cp cells/bias.spice cells/latch.spice $(LAW_DIR)/cells/
	cp $(DETECTOR) $(LAW_DIR)/cells/detector.spice
	{ printf 'include = "signoff/neuron.limits.toml"\n\n[vars]\ncells = "cells"\n\n[spice]\n'; \
	  grep '^options = ' $(CONFIG); \
	  printf '\n[library]\ncells = ["bias", "detector", "latch"]\nschematic = "$$cells/{cell}.spice"\n\n'; \
	  printf '[[bench]]\nname = "detector_law"\ndeck = "benches/detector_law.sp"\ncell = ["bias", "detector", "latch"]\n'; \
	  printf 'may_fail = ["fall_s", "second_s"]\n'; \
	} > $(LAW_DIR)/law.toml
	signoff sim $(LAW_DIR)/law.toml detector_law -D cells=$(LAW_DIR)/cells --corner tt,ss,ff --samples 0 \
	  --at vdd=1.2 --at temp=0,27,70 --at mim_side=$(MIM_SIDE) -j $(LAW_JOBS) --out $(LAW_DIR)/signoff
	@status=0; for run in $(LAW_DIR)/signoff/spec/detector_law/*/; do \
	  point=$$(basename $$run); grep -E '$(LAW_LINES)' $$run/run.log > $(LAW_DIR)/$$point.txt || true; \
	  test $$(grep -cE '^charge code [0-9]+ q_fc [0-9.]+ ' $(LAW_DIR)/$$point.txt) -eq 16 || { echo "$$point: the charge runs did not all finish"; status=1; }; \
	  test $$(grep -cE '^history code [0-9]+ q1_fc [0-9.]+ q2_fc -?[0-9.]+ ' $(LAW_DIR)/$$point.txt) -eq 3 || { echo "$$point: the history runs did not all finish"; status=1; }; \
	  echo "== $$point"; cat $(LAW_DIR)/$$point.txt; \
	done; test $$(ls $(LAW_DIR)/signoff/spec/detector_law | wc -l) -eq 9 || { echo "not 9 points"; status=1; }; exit $$status

# The datasheet's plots from the last sign-off run (needs matplotlib: pip install matplotlib)
plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
