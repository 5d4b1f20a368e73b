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

.PHONY: sim startup restart noise mismatch test check clean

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

# fixed-seed mismatch run of the gm bench at typical (30 samples)
mismatch:
	$(SIM) gm --corner tt --samples 30 -j $(JOBS)

test:
	$(PYTHON) -m pytest -q tests

check: test
	@set -e; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c -j $(JOBS); \
	done

clean:
	rm -rf build
