* tahgm bench startup: start-up from the zero-current state on a supply ramp
* The supply holds 0 V for 0.1 us before its ramp, so that the table holds
* samples at 0 V. The DC operating point of the same circuit at the full
* supply is written first, as the value the run must settle at (review table,
* R5 and C3); tools/startup_timing.py startup times the run.
* No nodeset: `.tran ... uic` loads nodesets as initial conditions, so the ramp
* starts from .ic 0 V on every gate line and start-up latch node (review table,
* R17). The operating point needs none either: while the core is off the
* start-up injects, so zero current is no DC solution, and the timing script
* refuses a run that settles away from this point. Without a guess the DC
* solver's gmin and source stepping do not always converge (design notes,
* note 37); its last resort, a transient operating point, then runs long
* enough for the core to start from the .ic state at the full supply.
.param vdd=1.8
.param ramp=1u
.param tstop={ramp + 8.1u}
.include ../ip/tahgm.spice

* t0 comes from the source's own waveform (node vs), not the pin (review table, R3)
vsup vs 0 dc {vdd} pwl(0 0 0.1u 0 {0.1u+ramp} {vdd})
rsup vs vdd 1
vpd pdin 0 dc 0
rpd pdin pd 1k
xdut vdd 0 pd iout1 iout2 iout3 iout4 ready
+ c1_0 c1_1 c1_2 c2_0 c2_1 c2_2 c3_0 c3_1 c3_2 c4_0 c4_1 c4_2 tahgm
.include codes.inc
xinvn rdyb ready 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xinvp rdyb ready vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* extra load from ready to the supply, 0 in every row; `--at cready=20f` tries a
* consumer's PMOS gate (design notes, note 39)
.param cready=0
cready ready vdd {cready}
v1 iout1 0 dc 1.0
v2 iout2 0 dc 1.0
v3 iout3 0 dc 1.0
v4 iout4 0 dc 1.0
cw1 iout1 0 0.5p
cw2 iout2 0 0.5p
cw3 iout3 0 0.5p
cw4 iout4 0 0.5p

.ic v(xdut.vpg)=0 v(xdut.vpc)=0 v(xdut.vng)=0 v(xdut.vnc)=0 v(xdut.vngf)=0 v(xdut.icas)=0
+ v(xdut.iref)=0 v(xdut.st)=0 v(xdut.std)=0 v(xdut.xsu.sns)=0 v(xdut.xsu.s1)=0
+ v(xdut.xsu.en)=0 v(xdut.xsu.enb)=0 v(xdut.xsu.pdl)=0 v(xdut.xsu.d)=0 v(xdut.xsu.db)=0
+ v(xdut.xsu.de)=0 v(xdut.xsu.hd)=0 v(xdut.xsu.hdb)=0 v(xdut.xsu.dq)=0 v(xdut.xsu.dr)=0
+ v(xdut.xsu.dm)=0 v(xdut.xsu.dl)=0 v(xdut.xsu.ds)=0 v(xdut.xsu.ds1)=0 v(xdut.xsu.ds2)=0
+ v(xdut.xsu.ds3)=0 v(xdut.xsu.ds4)=0
* the output pins sit at their ammeters' 1.0 V from the start, so that no step
* at the first time point couples through the output cascodes into icas
.ic v(iout1)=1.0 v(iout2)=1.0 v(iout3)=1.0 v(iout4)=1.0

.option method=gear
.tran 10n {tstop} uic
.save v(vs) v(ready) i(v1) i(v2) i(v3) i(v4) v(xdut.vpg) v(xdut.vpc) v(xdut.vng)
+ v(xdut.vnc) v(xdut.vngf) v(xdut.icas)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the transient operating point, if it is needed, at the full supply (not the
* ramp's 0 V at t = 0) and 30 us long
let vddv = @vsup[dc]
alter @vsup[pwl] = [ 0 $&vddv 1 $&vddv ]
optran 1 1 1 10n 30u 0
* straight to gmin stepping: the plain first Newton pass left the ss schematic
* netlist where gmin and source stepping both failed and ngspice fell back to a
* transient operating point at 0.2 nA; with noopiter every corner, schematic
* and extracted, finds the running point
option noopiter
op
let i1 = -i(v1)
let i2 = -i(v2)
let i3 = -i(v3)
let i4 = -i(v4)
wrdata startup_op.dat i1 i2 i3 i4
* the ramp from the zero state, not from the operating point just found
reset
run
let vsrc = v(vs)
let i1 = -i(v1)
let i2 = -i(v2)
let i3 = -i(v3)
let i4 = -i(v4)
let ready = v(ready)
let vpg = v(xdut.vpg)
let vpc = v(xdut.vpc)
let vng = v(xdut.vng)
let vnc = v(xdut.vnc)
let vngf = v(xdut.vngf)
let icas = v(xdut.icas)
wrdata startup.dat vsrc i1 i2 i3 i4 ready vpg vpc vng vnc vngf icas
.endc
.end
