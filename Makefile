CONFIG := signoff/neuron.toml
PYTHON ?= python3
CORNER ?= tt
BENCHES := trim main burst sweep detector mirror leak pulse powerup supply

.PHONY: all trimmed test unit signoff bench plots clean $(BENCHES)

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

# The datasheet's plots from the last sign-off run (needs matplotlib: pip install matplotlib)
plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
