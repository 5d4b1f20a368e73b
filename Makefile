# tahgm: constant-gm bias generator on SKY130.
# Every bench runs through `signoff sim` (models, corner, cells supplied by it);
# `make check` is what CI runs: the tests, then `signoff run` on each
# configuration in signoff/. Only SIGNOFF PASS on its last line is signed off.

CORNER ?= tt
TEMP   ?=
RAMP   ?= 1u
CONFIG  = signoff/tahgm.toml
JOBS   ?= 4
SIM     = signoff sim $(CONFIG)
PYTHON ?= python3
# Python with the klayout module (the kit's flow sets PYTHON_EXE)
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)
DRAWN   = tahgm_core tahgm_startup tahgm_filter tahgm_mirror

.PHONY: sim startup restart brownout noise mismatch crossings test check clean layout layout-png drc lvs pex

# DC and AC benches at one corner and temperature (no mismatch samples)
sim:
	$(SIM) gm line idle loopgain compliance psrr --corner $(CORNER) $(if $(TEMP),--at temp=$(TEMP)) --samples 0 -j $(JOBS)

# start-up from the zero-current state on a supply ramp of RAMP seconds
startup:
	$(SIM) startup --corner $(CORNER) --at ramp=$(RAMP) -j $(JOBS)

# release of power-down, then a 20 ns pd pulse and release again
restart:
	$(SIM) restart --corner $(CORNER) -j $(JOBS)

noise:
	$(SIM) noise --corner $(CORNER) -j $(JOBS)

# supply dips to 1.1 V and 1.25 V and back, pd low
brownout:
	$(SIM) brownout --corner $(CORNER) -j $(JOBS)

# fixed-seed mismatch run of the gm bench at typical (30 samples)
mismatch:
	$(SIM) gm --corner tt --samples 30 -j $(JOBS)

# the drawn blocks: GDS into build/gds/ (never committed), then signoff's
# checks on each block's own configuration (signoff/CELL.toml)
layout:
	$(KLAYOUT_PY) layout/tahgm_layout.py

# the committed pictures of the drawn blocks, doc/CELL.png
layout-png:
	$(KLAYOUT_PY) layout/tahgm_layout.py --png

drc lvs pex: layout
	@set -e; for c in $(DRAWN); do signoff run signoff/$$c.toml --only $@; done

# the crossings of the specification's ranges, run outside CI: each block's
# own bench and the whole circuit's benches at each crossing, on the drawn
# blocks' extracted netlists; one table a crossing in build/crossings/
CROSSINGS = ss ss_cold_low ss_hot_low ff ff_hot_high ff_hot_1v62 ff_cold ff_cold_low tt_cold tt_hot
CROSS_BENCHES = core_loopgain startup_leak filter_tau mirror_compliance gm line startup restart brownout headroom idle loopgain noise
crossings: layout
	@mkdir -p build/crossings; set -e; for c in $(CROSSINGS); do \
	  signoff sim crossings/tahgm_crossings.toml $(CROSS_BENCHES) --corner $$c --samples 0 -j $(JOBS) \
	    | tee build/crossings/$$c.txt; done

test:
	$(PYTHON) -m pytest -q tests

check: test layout
	@set -e; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c -j $(JOBS); \
	done

clean:
	rm -rf build
