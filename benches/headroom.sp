* tahgm bench headroom: trip of the start-up's headroom replica on a slow supply sweep up and down
.param vdd=1.8
.include ../ip/tahgm.spice
vsup vs 0 dc 0 pwl(0 0 1u 1.2 61u 1.98 121u 1.2)
rsup vs vdd 1
vpd pdin 0 dc 0
rpd pdin pd 1k
xdut vdd 0 pd iout1 iout2 iout3 iout4 ready
+ c1_0 c1_1 c1_2 c2_0 c2_1 c2_2 c3_0 c3_1 c3_2 c4_0 c4_1 c4_2 tahgm
.include codes.inc
v1 iout1 0 dc 1.0
v2 iout2 0 dc 1.0
v3 iout3 0 dc 1.0
v4 iout4 0 dc 1.0
xinvn rdyb ready 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xinvp rdyb ready vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.option method=gear
.tran 20n 121u uic
.save v(vdd) v(xdut.xsu.hd) v(xdut.std) v(xdut.st) v(ready) i(v2)
.control
set num_threads=1
run
* margin_mv = hd_dn_v - v99_v: the replica must re-arm before the core loses 1 %
let i2 = -i(v2)
let hup = 999
let hdn = 999
let v99 = 999
meas tran tup when v(xdut.xsu.hd)=0.8 rise=last from=2u to=61u
if tup > 2u
  meas tran vup find v(vdd) at=tup
  let hup = vup
end
meas tran tdn when v(xdut.xsu.hd)=0.8 fall=1 from=61u
if tdn > 61u
  meas tran vdn find v(vdd) at=tdn
  let hdn = vdn
end
meas tran itop find i2 at=61u
let thr = 0.99*itop
meas tran t99 when i2=thr rise=1
if t99 > 1u
  meas tran vq find v(vdd) at=t99
  let v99 = vq
end
if itop < 2e-6
  let hup = 999
  let hdn = 999
end
echo "hd_up_v = $&hup"
echo "hd_dn_v = $&hdn"
echo "v99_v = $&v99"
if hup < 999
  if hdn < 999
    let hy = 1000*(hup - hdn)
    let mg = 1000*(hdn - v99)
    echo "hyst_mv = $&hy"
    echo "margin_mv = $&mg"
  else
    echo "hyst_mv = -999"
    echo "margin_mv = -999"
  end
else
  echo "hyst_mv = -999"
  echo "margin_mv = -999"
end
.endc
.end
