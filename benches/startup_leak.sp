* tahgm bench startup_leak: current of the released injection device
* The start-up alone, its sense inputs and its injection drain held at the
* running core's levels by bench copies of the core's diodes, which track the
* corner; the injection current is read on a 0 V ammeter. The start-up
* releases by itself (st, then std, fall) before the last 5 us are averaged.
.param vdd=1.8

vsup vs 0 dc {vdd} pwl(0 0 1u {vdd})
rsup vs vdd 1
vpd pdin 0 dc 0
rpd pdin pd 1k
xdut vdd 0 pd inj vpc vng vnc icas st std tahgm_startup

* core stand-ins; bench currents ramp with the supply
ing vdd vng dc 10u pwl(0 0 1u 10u)
xng1 vng vng 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xng2 vng vng 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xng3 vng vng 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xng4 vng vng 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
inc vdd vnc dc 2.5u pwl(0 0 1u 2.5u)
xnc vnc vnc 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
ipc vpc 0 dc 2.5u pwl(0 0 1u 2.5u)
xpc vpc vpc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
icas vdd icas dc 2u pwl(0 0 1u 2u)
xcas icas icas 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
ipg vpg 0 dc 10u pwl(0 0 1u 10u)
xpg vpg vpg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=10
vinj vpg inj dc 0
* the routes of the start-up's nets, from the extracted macro (tools/route_caps.py);
* the other routes go to ground
.include route_caps.inc
xroutes vdd 0 pd vpg vpc vng vnc 0 icas 0 std 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 tahgm_routes

.option method=gear
.tran 10n 40u uic
.save i(vinj) v(st) v(std) v(vng)

.control
set num_threads=1
run
* sentinels: a failed meas keeps the value it had
let iavg = 1
let stend = 9
let stdend = 9
let vngend = 0
meas tran iavg avg i(vinj) from=35u to=40u
meas tran stend find v(st) at=40u
meas tran stdend find v(std) at=40u
meas tran vngend find v(vng) at=40u
* half the lowest supply (1.62 V)
let half = 0.81
if stend > half
  echo "inj_na = 999"
else
  if stdend > half
    echo "inj_na = 999"
  else
    if vngend < 0.3
      echo "inj_na = 999"
    else
      if abs(iavg) > 1e-3
        echo "inj_na = 999"
      else
        let na = 1e9*iavg
        echo "inj_na = $&na"
      end
    end
  end
end
.endc
.end
