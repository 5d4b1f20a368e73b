* tahgm bench idle: quiescent supply current and the released injection device
* The leaf blocks are wired here as in ip/tahgm.spice, except for a 0 V
* ammeter between tahgm_startup's inj and the core's vpg. The run is a
* transient from the zero-current state, both figures means over its last
* 5 us: a failed operating point cannot stand in for the running state. Iq is
* taken with ready high, so that it counts ready's pull-down (note 39).
.param vdd=1.8

vsup vs 0 dc {vdd} pwl(0 0 1u {vdd})
rsup vs vdd 1
vpd pdin 0 dc 0
rpd pdin pd 1k
xcore vdd 0 pd pdb vpg vpc vng vnc iref icas tahgm_core
vinj vpg inj dc 0
xsu vdd 0 pd inj vpc vng vnc icas st std tahgm_startup
xfil vdd 0 pd iref vngf std tahgm_filter
xmir vdd 0 iref icas vngf iout1 iout2 iout3 iout4 isense1 isense2
+ c1_0 c1_1 c1_2 c2_0 c2_1 c2_2 c3_0 c3_1 c3_2 c4_0 c4_1 c4_2 tahgm_mirror
.include codes.inc
xrdy vdd 0 pd std vpg vpc isense1 isense2 ready tahgm_ready
* the routes between the blocks, from the extracted macro (tools/route_caps.py)
.include route_caps.inc
xroutes vdd 0 pd vpg vpc vng vnc iref icas vngf std isense1 isense2 ready iout1 iout2 iout3 iout4
+ c1_0 c1_1 c1_2 c2_0 c2_1 c2_2 c3_0 c3_1 c3_2 c4_0 c4_1 c4_2 tahgm_routes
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
.save i(vsup) i(vinj) i(v1) i(v2) i(v3) i(v4) v(ready) v(vdd)

.control
set num_threads=1
run
* uniform 10 ns steps, so that means over the last 5 us are plain averages
linearize i(vsup) i(vinj) i(v1) i(v2) i(v3) i(v4) v(ready) v(vdd)
let n = length(time)
let lo = n - 501
let hi = n - 1
let iqv = -mean(i(vsup)[lo,hi])
let ijv = mean(i(vinj)[lo,hi])
let imin = -mean(i(v1)[lo,hi])
foreach k 2 3 4
  let ik = -mean(i(v$k)[lo,hi])
  if ik < imin
    let imin = ik
  end
end
let rdymin = minimum(v(ready)[lo,hi]) / mean(v(vdd)[lo,hi])
if rdymin < 0.9
  echo "idle: ready below 0.9 of the supply over the last 5 us: its pull-down is not counted"
  let imin = 0
end
if imin < 2e-6
  echo "iq_ua = 999"
  echo "inj_na = 999"
else
  let iqu = iqv*1e6
  let ijn = ijv*1e9
  echo "iq_ua = $&iqu"
  echo "inj_na = $&ijn"
end
.endc
.end
