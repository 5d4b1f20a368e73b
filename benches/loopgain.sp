* tahgm bench loopgain: positive-feedback loop gain of the core at its operating point
* A small current delta into vng (+-1 % of Iref), the leaf blocks wired here as
* in ip/tahgm.spice. S = (dIout/Iout)/(delta/I1) with I1 = Iref, lg = S/(1 + S):
* for a current injected into the loop's diode node, S = L/(1 - L), so lg = L.
.param vdd=1.8

vsup vs 0 dc {vdd}
rsup vs vdd 1
vpd pdin 0 dc 0
rpd pdin pd 1k
xcore vdd 0 pd pdb vpg vpc vng vnc iref icas tahgm_core
xsu vdd 0 pd vpg vpc vng vnc icas st std tahgm_startup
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
idel 0 vng dc 0

* a guess near the running state: alone, the DC solver fails at some corners
* and falls back to a meaningless point
.nodeset v(vpg)={vdd-1.23} v(vpc)={vdd-1.34} v(vng)=0.72 v(vnc)=0.97
+ v(iref)=0.75 v(vngf)=0.75 v(icas)=1.02 v(st)=0 v(std)=0
+ v(xsu.s1)={vdd} v(xsu.sns)=0.1 v(xsu.en)=0 v(xsu.enb)={vdd} v(xsu.pdl)={vdd}
+ v(xsu.hd)={vdd} v(xsu.hdb)=0 v(xsu.d)={vdd} v(xsu.db)=0 v(xsu.de)={vdd}
.control
set num_threads=1
op
let i0 = -i(v2)
if i0 < 2e-6
  echo "lg = 999"
else
  * each .op makes a new plot: values are carried as variables
  * the outputs copy Iref 1:1, so output 2 at delta = 0 stands for Iref
  set i0v = "$&i0"
  let d = 0.01*i0
  set dv = "$&d"
  alter idel dc = $dv
  op
  let ip = -i(v2)
  set ipv = "$&ip"
  alter idel dc = -$dv
  op
  let im = -i(v2)
  let s = (($ipv - im)/$i0v)/((2*$dv)/$i0v)
  let lg = s/(1 + s)
  echo "lg = $&lg"
end
.endc
.end
