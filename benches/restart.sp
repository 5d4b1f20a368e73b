* tahgm bench restart: release of power-down, twice
* The run starts from the DC point with pd high (no .ic: the real power-down
* state, review table, R6); pd falls at 1 us, and at 10 us a 20 ns pd pulse
* follows. The DC operating point with pd low is written first, as the value
* each release must settle at; tools/startup_timing.py restart times both.
.param vdd=1.8
.include ../ip/tahgm.spice

vsup vs 0 dc {vdd}
rsup vs vdd 1
* pd source: dc 0 for the reference point; the run itself starts with pd high
vpd pdin 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 10u 0 10.001u {vdd} 10.021u {vdd} 10.022u 0)
rpd pdin pd 1k
xdut vdd 0 pd iout1 iout2 iout3 iout4 ready
+ c1_0 c1_1 c1_2 c2_0 c2_1 c2_2 c3_0 c3_1 c3_2 c4_0 c4_1 c4_2 tahgm
.include codes.inc
xinvn rdyb ready 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xinvp rdyb ready vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
v1 iout1 0 dc 1.0
v2 iout2 0 dc 1.0
v3 iout3 0 dc 1.0
v4 iout4 0 dc 1.0
cw1 iout1 0 0.5p
cw2 iout2 0 0.5p
cw3 iout3 0 0.5p
cw4 iout4 0 0.5p

.option method=gear
.tran 5n 19u
.save v(vdd) v(vs) v(pdin) v(ready) i(v1) i(v2) i(v3) i(v4)

.include running_state.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* where the DC solver fails (seen at ss, -40 C, on the schematic) its last
* resort, a transient operating point, starts from the sources' t = 0 values:
* pd low in the pd source's waveform too, and 30 us for the start-up to bring
* the core up (design notes, note 38); reset restores the waveform
optran 1 1 1 10n 30u 0
alter @vpd[pwl] = [ 0 0 1 0 ]
op
let i1 = -i(v1)
let i2 = -i(v2)
let i3 = -i(v3)
let i4 = -i(v4)
wrdata restart_op.dat i1 i2 i3 i4
reset
* the run starts in power-down: the pd source's DC value becomes the supply's
let vddv = @vsup[dc]
alter @vpd[dc] = vddv
run
let vdd = v(vdd)
let vpd = v(pdin)
let i1 = -i(v1)
let i2 = -i(v2)
let i3 = -i(v3)
let i4 = -i(v4)
let ready = v(ready)
wrdata restart.dat vdd vpd i1 i2 i3 i4 ready
.endc
.end
