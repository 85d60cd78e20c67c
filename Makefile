# Tournel: one channel of the I/Q baseband filter. The README says what each target does.
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/tournel.toml
CORNER ?= tt
MC ?= 0
ALL_CORNERS := tt,ss_cold,ff_hot,sf_cold,fs_hot
CORNERS := $(if $(filter all,$(CORNER)),$(ALL_CORNERS),$(CORNER))
SAMPLES := $(if $(filter 1,$(MC)),40,0)

.PHONY: sim test pytest signoff layout extract model datasheet clean

# The whole filter on transistors: AC response with the trim search, output common mode and start-up after EN.
# MC=1 adds the 40 fixed-seed mismatch samples of the output common mode at each corner asked.
sim:
	$(SIGNOFF) sim $(CONFIG) passband cm wakeup --corner $(CORNERS) --samples $(SAMPLES)

# The extractors' tests, then the sign-off. Only a last line of SIGNOFF PASS is signed off.
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

# Parts of the specification not built yet: each fails plainly and is listed in signoff/pending.
layout extract model datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 1

clean:
	rm -rf build
