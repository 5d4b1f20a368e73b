* tahgm bench brownout: supply dips below the core's headroom and back, pd low
.param vdd=1.8
.include ../ip/tahgm.spice

* each recovery's t0 comes from the source's own waveform (node vs), where its
* rise passes 1.62 V. At the second dip's 1.25 V the core keeps part of its
* current, so st stays low and only the headroom replica can re-arm std.
vsup vs 0 dc {vdd} pwl(0 {vdd} 2u {vdd} 3u 1.1 12u 1.1 13u {vdd} 25u {vdd}
+ 26u 1.25 29u 1.25 30u {vdd} 42u {vdd})
rsup vs vdd 1
vpd pdin 0 dc 0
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
.tran 5n 42u
.save v(vs) v(ready) i(v1) i(v2) i(v3) i(v4)

.include running_state.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let i1 = -i(v1)
let i2 = -i(v2)
let i3 = -i(v3)
let i4 = -i(v4)
wrdata brownout_op.dat i1 i2 i3 i4
run
let vsrc = v(vs)
let i1 = -i(v1)
let i2 = -i(v2)
let i3 = -i(v3)
let i4 = -i(v4)
let ready = v(ready)
wrdata brownout.dat vsrc i1 i2 i3 i4 ready
.endc
.end
