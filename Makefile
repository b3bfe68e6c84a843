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
# stage currents, charge to fire for all 16 codes and the charge after a frame reset, a plain
# ngspice run a point. Each point has its own directory with the kit's corner header and the
# sign-off's solver init; make -j3 runs three points at once. DETECTOR and MIM_SIDE choose the
# detector and the membrane MIM: the neuron's by default, or the third trim-law attempt's
# candidate with DETECTOR=doc/notes/trim-law-3-detector.spice MIM_SIDE=7.8u LAW_DIR=build/law3.
PDK_ROOT ?= /opt/pdk
KIT_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
KIT_OSDI := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
DETECTOR ?= cells/detector.spice
MIM_SIDE ?= 9.7u
LAW_POINTS := tt_27 ss_27 ff_27 tt_0 ss_0 ff_0 tt_70 ss_70 ff_70
LAW_DIR ?= build/detector_law
passives = $(if $(filter tt,$(1)),typ,$(if $(filter ss,$(1)),wcs,bcs))

detector-law: $(foreach p,$(LAW_POINTS),$(LAW_DIR)/$(p)/law.txt)
	@for p in $(LAW_POINTS); do echo "== $$p"; cat $(LAW_DIR)/$$p/law.txt; done

$(LAW_DIR)/%/law.txt: benches/detector_law.sp benches/lib/synapse.sp $(DETECTOR) cells/bias.spice cells/latch.spice
	@mkdir -p $(@D)
	$(eval corner := $(word 1,$(subst _, ,$*)))
	$(eval temp := $(word 2,$(subst _, ,$*)))
	printf '* $(corner), 1.2 V, $(temp) C\n.lib $(KIT_MODELS)/cornerMOSlv.lib mos_$(corner)\n.lib $(KIT_MODELS)/cornerMOShv.lib mos_$(corner)\n.lib $(KIT_MODELS)/cornerRES.lib res_$(call passives,$(corner))\n.lib $(KIT_MODELS)/cornerCAP.lib cap_$(call passives,$(corner))\n.lib $(KIT_MODELS)/cornerHBT.lib hbt_$(call passives,$(corner))\n.lib $(KIT_MODELS)/cornerDIO.lib dio_tt\n.temp $(temp)\n.param vdd=1.2\n.param mim_side=$(MIM_SIDE)\n.include $(CURDIR)/$(DETECTOR)\n' > $(@D)/header.spice
	printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nosdi $(KIT_OSDI)/mosvar.osdi\nosdi $(KIT_OSDI)/psp103.osdi\nosdi $(KIT_OSDI)/psp103_nqs.osdi\nosdi $(KIT_OSDI)/r3_cmc.osdi\n' > $(@D)/.spiceinit
	cd $(@D) && ngspice -b $(CURDIR)/benches/detector_law.sp > law.log 2>&1
	grep -E '^(law|charge|fast|history) ' $(@D)/law.log > $@
	@test $$(grep -cE '^charge code [0-9]+ q_fc [0-9.]+ ' $@) -eq 16 || { echo "$@: the charge runs did not all finish"; rm $@; exit 1; }
	@test $$(grep -cE '^history code [0-9]+ q1_fc [0-9.]+ q2_fc -?[0-9.]+ ' $@) -eq 3 || { echo "$@: the history runs did not all finish"; rm $@; exit 1; }

# The datasheet's plots from the last sign-off run (needs matplotlib: pip install matplotlib)
plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
