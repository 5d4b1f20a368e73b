* tahgm bench ready_trip: the ready comparator's lower trip on a slow sweep
* The ready block alone. vpg and vpc come from a bench copy of the core's
* PMOS-diode leg (MP2's ten units behind MPC2, vpg at the cascode's drain) and
* of its vpc diode (XMPB at a quarter of the leg), fed the core's current at
* tt, ileg; the core's own current at ss and ff (7.09 and 15.42 uA in the
* datasheet's model fit) goes in with --at ileg=... A bench NMOS mirror, one
* unit of the mirror block's sense leg a side behind its cascode, sinks
* isense1 and isense2 through 0 V ammeters. Both sinks hold their nominal
* share, 0.25 x ileg, for 20 us, then fall together to 0.5 x it over 200 us.
* lo_ratio is isense1's sink current, as a fraction of that share, where
* ready falls through half the supply; 999 if ready is not high when the
* sweep starts, or never falls.
.param vdd=1.8
.param ileg=10u
.param share={0.25*ileg}
.csparam share={share}

vsup vs 0 dc {vdd} pwl(0 0 1u {vdd})
rsup vs vdd 1
vpd pdin 0 dc 0
rpd pdin pd 1k
vstd stdin 0 dc 0
rstd stdin std 1k
xdut vdd 0 pd std vpg vpc isense1 isense2 ready tahgm_ready
* the routes of the block's nets, from the extracted macro (tools/route_caps.py); the
* other routes go to ground
.include route_caps.inc
xroutes vdd 0 pd vpg vpc 0 0 0 0 0 std isense1 isense2 ready 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 tahgm_routes
* ready drives an inverter's input, as in the other benches
xinvn rdyb ready 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xinvp rdyb ready vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* core stand-ins (ip/tahgm_core.spice): MP2's ten units and MPC2 make vpg,
* XMPB takes MN4's quarter of the leg and makes vpc; currents ramp with the supply
ipg vpg 0 dc {ileg} pwl(0 0 1u {ileg})
xmp2 a2 vpg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=10
xmpc2 vpg vpc a2 vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
ipc vpc 0 dc {0.25*ileg} pwl(0 0 1u {0.25*ileg})
xmpb vpc vpc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror stand-in (ip/tahgm_mirror.spice): a one-unit reference, cascoded as the
* block's reference, fed the swept share; the sense legs' unit and cascode a side;
* the cascode gate line from XMB's diode at the block's 2 uA
isw vdd sref dc {share} pwl(0 0 1u {share} 20u {share} 220u {0.5*share})
xsr xr sref 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
xsrc sref icas xr 0 sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=6.58 ps=6.58
icas vdd icas dc 2u pwl(0 0 1u 2u)
xb icas icas 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
vm1 isense1 s1 dc 0
xs1 xs1 sref 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
xs1c s1 icas xs1 0 sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=6.58 ps=6.58
vm2 isense2 s2 dc 0
xs2 xs2 sref 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
xs2c s2 icas xs2 0 sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=6.58 ps=6.58

.option method=gear
.tran 20n 220u uic
.save v(ready) v(vdd) v(isense1) v(isense2) i(vm1) i(vm2)

.control
set num_threads=1
run
* sentinels: a failed meas keeps the value it had
let rdy0 = 0
let vdd0 = 0
let tfall = -1
meas tran rdy0 find v(ready) at=20u
meas tran vdd0 find v(vdd) at=20u
let half = vdd0/2
meas tran tfall when v(ready)=$&half fall=1 from=20u
if rdy0 < half
  echo "ready_trip: ready below half the supply when the sweep starts"
  echo "lo_ratio = 999"
else
  if tfall < 20e-6
    echo "ready_trip: ready never falls"
    echo "lo_ratio = 999"
  else
    let isink = 0
    meas tran isink find i(vm1) at=$&tfall
    let ratio = isink/share
    echo "lo_ratio = $&ratio"
  end
end
.endc
.end
