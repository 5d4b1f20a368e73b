* tahgm bench core_loopgain: positive-feedback loop gain of the core alone at its operating point
* A small current delta into vng (+-1 % of the leg current); the core's
* output is its iref leg, read on a 0 V ammeter in front of a stand-in for
* the mirror's reference diode. S = (dI/I)/(delta/I), lg = S/(1 + S): for a
* current injected into the loop's diode node, S = L/(1 - L), so lg = L.
* With no start-up block the zero-current state is also a solution, hence
* the 2 uA floor on iref.
.param vdd=1.8

vsup vs 0 dc {vdd}
rsup vs vdd 1
vpd pdin 0 dc 0
rpd pdin pd 1k
xcore vdd 0 pd pdb vpg vpc vng vnc iref icas tahgm_core
* stand-ins for the mirror block: its reference as a plain diode of its
* 4 units, and its weak cascode-bias diode on icas
viref iref irefd dc 0
xmr1 irefd irefd 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
xmr2 irefd irefd 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
xmr3 irefd irefd 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
xmr4 irefd irefd 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
xmb icas icas 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the routes of the core's lines, from the extracted macro (tools/route_caps.py); the
* routes of the other blocks' nets go to ground
.include route_caps.inc
xroutes vdd 0 pd vpg vpc vng vnc iref icas 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 tahgm_routes
idel 0 vng dc 0

* without a guess near the running state the solver may settle at zero current
.nodeset v(vpg)={vdd-1.23} v(vpc)={vdd-1.34} v(vng)=0.72 v(vnc)=0.97
+ v(iref)=0.75 v(icas)=1.02
.control
set num_threads=1
op
let i0 = i(viref)
if i0 < 2e-6
  echo "lg = 999"
else
  * each .op makes a new plot: values are carried as variables
  set i0v = "$&i0"
  let d = 0.01*i0
  set dv = "$&d"
  alter idel dc = $dv
  op
  let ip = i(viref)
  set ipv = "$&ip"
  alter idel dc = -$dv
  op
  let im = i(viref)
  let s = (($ipv - im)/$i0v)/((2*$dv)/$i0v)
  let lg = s/(1 + s)
  let iua = 1e6*$i0v
  echo "iref_ua = $&iua"
  echo "lg = $&lg"
end
.endc
.end
