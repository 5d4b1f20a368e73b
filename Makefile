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
DRAWN   = tahgm_core tahgm_startup tahgm_filter tahgm_mirror tahgm_ready
# every bench simulates the drawn blocks and the macro (tahgm, the five blocks
# and their routes) from their extracted GDS, so each target that simulates
# depends on the GDS, rebuilt when the drawing changes
GDS     = $(DRAWN:%=build/gds/%.gds) build/gds/tahgm.gds
LEF     = build/lef/tahgm.lef
MAGIC   = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: sim startup restart brownout kickback noise mismatch ratio code-midrail recode step-mismatch model longrun crossings test check clean layout layout-png drc lvs pex datasheet lef route-caps

# DC and AC benches at one corner and temperature (no mismatch samples)
sim: $(GDS)
	$(SIM) gm line idle loopgain compliance psrr ratio --corner $(CORNER) $(if $(TEMP),--at temp=$(TEMP)) --samples 0 -j $(JOBS)

# start-up from the zero-current state on a supply ramp of RAMP seconds
startup: $(GDS)
	$(SIM) startup --corner $(CORNER) --at ramp=$(RAMP) -j $(JOBS)

# release of power-down, then a 20 ns pd pulse and release again
restart: $(GDS)
	$(SIM) restart --corner $(CORNER) -j $(JOBS)

noise: $(GDS)
	$(SIM) noise --corner $(CORNER) -j $(JOBS)

# supply dips to 1.1 V and 1.25 V and back, pd low
brownout: $(GDS)
	$(SIM) brownout --corner $(CORNER) -j $(JOBS)

# a clocked consumer on output 2: the other outputs' disturbance
kickback: $(GDS)
	$(SIM) kickback --corner $(CORNER) -j $(JOBS)

# the ratio codes: every output through codes 0 to 7 and a release from a long
# pd; each code pin of output 4 at mid-rail; codes changed while pd is high
ratio: $(GDS)
	$(SIM) ratio --corner $(CORNER) -j $(JOBS)
code-midrail: $(GDS)
	$(SIM) code_midrail --corner $(CORNER) -j $(JOBS)
recode: $(GDS)
	$(SIM) recode --corner $(CORNER) -j $(JOBS)

# the codes' step mismatch: 30 fixed-seed samples run by the bench itself, at typical
step-mismatch: $(GDS)
	$(SIM) step_mismatch --corner tt

# fixed-seed mismatch run of the gm bench at typical (30 samples)
mismatch: $(GDS)
	$(SIM) gm --corner tt --samples 30 -j $(JOBS)

# the Verilog-A model, compiled by OpenVAF (the model bench compiles its own
# copy into each run folder, so that a run always reads model/tahgm.va)
model: build/model/tahgm.osdi
build/model/tahgm.osdi: model/tahgm.va
	@mkdir -p build/model
	openvaf model/tahgm.va -o $@

# records too long for CI, on the model fitted by the model bench at each of
# LONG_CORNERS: a 1 ms supply ramp (timed by tools/startup_timing.py) and the
# output current from -40 to 125 C at 1.62, 1.8 and 1.98 V. Results, failures
# too, in build/longrun/results.txt; exits 1 if any step failed.
LONG_CORNERS = tt ss ff
longrun: model $(GDS)
	@mkdir -p build/longrun; out=build/longrun/results.txt; : > $$out; fail=0; \
	for c in $(LONG_CORNERS); do \
	  d=build/longrun/$$c; mkdir -p $$d; cp benches/longrun_ramp.sp benches/longrun_temp.sp benches/codes.inc $$d/; \
	  echo "== $$c: model fitted by $(SIM) model --corner $$c" | tee -a $$out; \
	  if $(SIM) model --corner $$c --samples 0 >> $$out 2>&1 \
	     && cp build/signoff/tahgm.sim.model/spec/model/$$c/tahgm_model.sp $$d/ \
	     && sed -n 's/.* vdd0=\([^ ]*\).*/.param vdd=\1/p' $$d/tahgm_model.sp > $$d/corner.inc \
	     && echo "-- 1 ms supply ramp (longrun_ramp.sp), timed from the supply passing 1.62 V" >> $$out \
	     && (cd $$d && ngspice -b longrun_ramp.sp > ramp.log 2>&1) \
	     && $(PYTHON) tools/startup_timing.py startup $$d >> $$out 2>&1 \
	     && echo "-- -40..125 C at three supplies (longrun_temp.sp)" >> $$out \
	     && (cd $$d && ngspice -b longrun_temp.sp > temp.log 2>&1) \
	     && grep "^vdd" $$d/temp.log >> $$out; then :; \
	  else echo "FAILED at $$c (logs in $$d)" | tee -a $$out; fail=1; fi; \
	done; echo "longrun finished $$(date -u '+%Y-%m-%d %H:%M UTC')" >> $$out; cat $$out; exit $$fail

# the drawn blocks and the macro: GDS into build/gds/ (never committed), then
# signoff's checks on each block's own configuration (signoff/CELL.toml) and
# the macro's (signoff/tahgm_macro.toml)
# `make layout` always redraws (a planted fault patches a layout module), every
# block and the macro, or only the blocks in CELLS (make layout CELLS=tahgm_core);
# the GDS files are remade by any target that needs them once a module changes
CELLS ?=
layout:
	$(KLAYOUT_PY) layout/tahgm_layout.py $(CELLS)
$(GDS) &: layout/*.py ip/tahgm.spice
	$(KLAYOUT_PY) layout/tahgm_layout.py

# the macro's LEF abstract, written by Magic from the GDS (never committed)
lef: $(LEF)
$(LEF): build/gds/tahgm.gds layout/tahgm_lef.tcl
	@mkdir -p build/lef
	$(MAGIC) layout/tahgm_lef.tcl > build/lef/magic.log 2>&1 || { tail -20 build/lef/magic.log; exit 1; }
	@grep -q "^MACRO tahgm" $@ || { echo "no MACRO tahgm in $@"; exit 1; }

# the committed pictures of the drawn blocks and the macro, doc/CELL.png
layout-png:
	$(KLAYOUT_PY) layout/tahgm_layout.py --png

drc lvs pex: $(GDS) $(LEF)
	@set -e; for c in $(DRAWN) tahgm_macro; do signoff run signoff/$$c.toml --only $@; done

# benches/route_caps.inc (committed): the routes' capacitance from the
# extracted macro less the blocks' own, for the benches that wire the blocks
# themselves; `make check` fails when the committed file is stale
EXTRACT = for c in $(DRAWN); do signoff extract signoff/$$c.toml $$c > /dev/null || exit 1; done; \
	  signoff extract signoff/tahgm_macro.toml tahgm > /dev/null
route-caps: $(GDS) $(LEF)
	@$(EXTRACT)
	$(PYTHON) tools/route_caps.py write

# the crossings of the specification's ranges, run outside CI: each block's
# own bench and the whole circuit's benches at every crossing, on the drawn
# blocks' extracted netlists, in one signoff sim so that its jobs pack the
# long runs (kickback) with the short; the table in build/crossings/
CROSSINGS = ss,ss_cold_low,ss_hot_low,ff,ff_hot_high,ff_hot_1v62,ff_cold,ff_cold_low,tt_cold,tt_hot
CROSS_BENCHES = core_loopgain startup_leak filter_tau mirror_compliance gm line startup restart brownout headroom idle loopgain noise kickback model \
		ratio code_midrail recode psrr
crossings: $(GDS)
	@mkdir -p build/crossings; set -e; \
	signoff sim crossings/tahgm_crossings.toml $(CROSS_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) \
	  | tee build/crossings/crossings.txt; \
	signoff sim crossings/tahgm_crossings.toml psrr --corner $(CROSSINGS) --at freq=10meg,100meg --samples 0 -j $(JOBS) \
	  | tee -a build/crossings/crossings.txt

# doc/datasheet.md and its plots (DOC=build/datasheet writes elsewhere): the
# datasheet's own runs through datasheet/tahgm_datasheet.toml, on the GDS that
# `make layout` left in build/gds, then the generator, which also reads the
# last signoff run of each configuration
DOC ?= doc
DS   = signoff sim datasheet/tahgm_datasheet.toml
datasheet: $(GDS)
	$(DS) gm_temp --at temp=-40,0,27,85,125 -j $(JOBS)
	$(DS) startup_wave --at ramp=1u -j $(JOBS)
	$(DS) noise_spectrum --corner tt -j $(JOBS)
	$(DS) pdcurrent --corner tt,ss,ff -j $(JOBS)
	$(DS) ratio_code -j $(JOBS)
	$(DS) psrr_sweep --corner tt,ff_cold -j $(JOBS)
	$(PYTHON) tools/datasheet.py $(DOC)

test:
	$(PYTHON) -m pytest -v tests

check: test $(GDS) $(LEF)
	@$(EXTRACT)
	$(PYTHON) tools/route_caps.py check
	@set -e; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c -j $(JOBS); \
	done

clean:
	rm -rf build
