* tahgm bench filter_tau: time constant of the gate filter, bypass open
* The filter alone between bench copies of the mirror's parts: its input is
* the mirror's cascoded reference, fed 10 uA, so the input sees the
* reference's own output impedance; its output drives the gates of the
* mirror's 28 output units and 2 sense units at the worst code (below). An ac
* current into the reference node; tau_us = 1/(2 pi f3dB) of v(out)/v(in).
.param vdd=1.8

vsup vs 0 dc {vdd}
rsup vs vdd 1
vpd pdin 0 dc 0
rpd pdin pd 1k
vstd std 0 dc 0
xdut vdd 0 pd in out std tahgm_filter
* the route of vngf (out), from the extracted macro (tools/route_caps.py); the other
* routes go to ground
.include route_caps.inc
xroutes vdd 0 0 0 0 0 0 0 0 out 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 tahgm_routes

* the mirror's reference and its cascode bias
iref vdd in dc 10u ac 1u
xr1 xr in 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
xr2 xr in 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
xr3 xr in 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
xr4 xr in 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
xrc in icas xr 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
icas vdd icas dc 2u
xb icas icas 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* the gates that out drives, at the code that loads it most: every output at code 0,
* whose 7 units each sit in triode at Vds = 0 behind their off switches (about 117 fF a
* unit against 87 fF saturated, design review R26), each output's 7 behind its own
* 50 kOhm (the mirror's XRN); the 2 sense units saturated, drains at 0.3 V as their
* cascodes hold them. m=7 loads as 7 instances do.
vdl dl 0 dc 0.3
xload dl out 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58 m=2
xrn1 out vg1 0 sky130_fd_pr__res_high_po_0p35 l=50
xrn2 out vg2 0 sky130_fd_pr__res_high_po_0p35 l=50
xrn3 out vg3 0 sky130_fd_pr__res_high_po_0p35 l=50
xrn4 out vg4 0 sky130_fd_pr__res_high_po_0p35 l=50
xoff1 0 vg1 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58 m=7
xoff2 0 vg2 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58 m=7
xoff3 0 vg3 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58 m=7
xoff4 0 vg4 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58 m=7


.control
set num_threads=1
op
let iload = i(vdl)
let vin = v(in)
if vin < 0.3
  echo "tau_us = 999"
else
  if abs(iload) < 1e-6
    echo "tau_us = 999"
  else
    ac dec 100 1k 100meg
    let h = db(v(out)/v(in))
    let f3 = -1
    meas ac f3 when h=-3.0103 fall=1
    if f3 > 0
      let tau = 1e6/(2*pi*f3)
      echo "tau_us = $&tau"
    else
      echo "tau_us = 999"
    end
  end
end
.endc
.end
