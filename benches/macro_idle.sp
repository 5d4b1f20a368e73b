* tahgm bench macro_idle: quiescent supply current of the macro
* The whole macro, blocks and routes as extracted together; the outputs held
* at 1.0 V, ready loaded by an inverter. A transient from the zero-current
* state, Iq the mean supply current over its last 5 us, taken with ready high
* (so that it counts ready's pull-down); 999 if ready is below 0.9 of the
* supply there or an output is off. The released injection device's own
* current is read on the block (benches startup_leak and idle), since in the
* macro it is one drawn net with vpg.
.param vdd=1.8

vsup vs 0 dc {vdd} pwl(0 0 1u {vdd})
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
.tran 10n 30u uic
.save i(vsup) i(v1) i(v2) i(v3) i(v4) v(ready) v(vdd)

.control
set num_threads=1
run
* uniform 10 ns steps, so that means over the last 5 us are plain averages
linearize i(vsup) i(v1) i(v2) i(v3) i(v4) v(ready) v(vdd)
let n = length(time)
let lo = n - 501
let hi = n - 1
let iqv = -mean(i(vsup)[lo,hi])
let imin = -mean(i(v1)[lo,hi])
foreach k 2 3 4
  let ik = -mean(i(v$k)[lo,hi])
  if ik < imin
    let imin = ik
  end
end
let rdymin = minimum(v(ready)[lo,hi]) / mean(v(vdd)[lo,hi])
if rdymin < 0.9
  echo "macro_idle: ready below 0.9 of the supply over the last 5 us: its pull-down is not counted"
  let imin = 0
end
if imin < 2e-6
  echo "iq_ua = 999"
else
  let iqu = iqv*1e6
  echo "iq_ua = $&iqu"
end
.endc
.end
