* tahgm long record on the model: a 1 ms supply ramp, outputs and bias-ready
* Run by `make longrun` in build/longrun/CORNER/, beside the fitted card
* tahgm_model.sp, corner.inc (the fit's supply, .param vdd) and codes.inc (every
* output at code 4, its pins on the ramping supply); tools/startup_timing.py
* startup times the table; the model's core state (n1#c, 0 V off, 1 V running)
* stands for the gate lines there, and uic starts it at 0.
.include corner.inc
.param ramp=1m
.param tstop={ramp + 8.1u}

vsup vs 0 dc {vdd} pwl(0 0 0.1u 0 {0.1u+ramp} {vdd})
rsup vs vdd 1
vpd pdin 0 dc 0
rpd pdin pd 1k
n1 vdd 0 pd iout1 iout2 iout3 iout4 ready
+ c1_0 c1_1 c1_2 c2_0 c2_1 c2_2 c3_0 c3_1 c3_2 c4_0 c4_1 c4_2 tahgm_m
.include codes.inc
.include tahgm_model.sp
rrdy ready 0 1meg
v1 iout1 0 dc 1.0
v2 iout2 0 dc 1.0
v3 iout3 0 dc 1.0
v4 iout4 0 dc 1.0
cw1 iout1 0 0.5p
cw2 iout2 0 0.5p
cw3 iout3 0 0.5p
cw4 iout4 0 0.5p

.tran 100n {tstop} uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
pre_osdi ../../model/tahgm.osdi
op
let i1 = -i(v1)
let i2 = -i(v2)
let i3 = -i(v3)
let i4 = -i(v4)
wrdata startup_op.dat i1 i2 i3 i4
run
let vsrc = v(vs)
let i1 = -i(v1)
let i2 = -i(v2)
let i3 = -i(v3)
let i4 = -i(v4)
let ready = v(ready)
let core = n1#c
wrdata startup.dat vsrc i1 i2 i3 i4 ready core
.endc
.end
