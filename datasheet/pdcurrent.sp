* tahgm datasheet bench pdcurrent: supply current in power-down
.param vdd=1.8
.include ../ip/tahgm.spice

* supply through 1 ohm; pd follows the supply through 1 kOhm from 0 V, so it
* is high from the first instant and never above the supply
vsup vs 0 dc {vdd} pwl(0 0 1u {vdd})
rsup vs vdd 1
vpd pdin 0 dc {vdd} pwl(0 0 1u {vdd})
rpd pdin pd 1k
xdut vdd 0 pd iout1 iout2 iout3 iout4 ready
+ c1_0 c1_1 c1_2 c2_0 c2_1 c2_2 c3_0 c3_1 c3_2 c4_0 c4_1 c4_2 tahgm
.include ../benches/codes.inc
xinvn rdyb ready 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xinvp rdyb ready vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* outputs sink from 1.0 V bench sources, not from vdd: they are not in ipd
v1 iout1 0 dc 1.0
v2 iout2 0 dc 1.0
v3 iout3 0 dc 1.0
v4 iout4 0 dc 1.0
cw1 iout1 0 0.5p
cw2 iout2 0 0.5p
cw3 iout3 0 0.5p
cw4 iout4 0 0.5p

* 300 ms: nodes that only leakage moves in power-down take up to ~200 ms (ss)
* to come to rest, and the supply current peaks on the way
.option method=gear
.tran 20u 300m uic
.save i(vsup) v(pd) v(vs)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
* uniform 20 us steps: the last two 25 ms windows are plain averages
linearize i(vsup) v(pd) v(vs)
let ipd = -i(vsup)
wrdata pdcurrent.dat ipd
let n = length(time)
let ia = mean(ipd[n-2501,n-1252])
let ib = mean(ipd[n-1251,n-1])
* the peak after the 1 us ramp's charging, from the first 20 us sample on
let ipk = vecmax(ipd[1,n-1])
let vpdend = v(pd)[n-1]
let vsend = v(vs)[n-1]
* settled: the two windows agree within 5 % or 10 pA; pd high; no current
* flowing back into the supply beyond 10 pA
let dab = abs(ib - ia)
let tol = 0.05*abs(ib) + 1e-11
if dab > tol
  echo "pdcurrent: not settled: $&ia A then $&ib A"
  echo "ipd_ua = 999"
  echo "ipd_peak_ua = 999"
else
  if vpdend < 0.9*vsend
    echo "pdcurrent: pd at $&vpdend V, not high"
    echo "ipd_ua = 999"
    echo "ipd_peak_ua = 999"
  else
    if ib < -1e-11
      echo "pdcurrent: $&ib A flows back into the supply"
      echo "ipd_ua = 999"
      echo "ipd_peak_ua = 999"
    else
      let ipdu = ib*1e6
      let ipku = ipk*1e6
      echo "ipd_ua = $&ipdu"
      echo "ipd_peak_ua = $&ipku"
    end
  end
end
.endc
.end
