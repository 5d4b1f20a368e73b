* tahgm bench kickback: a clocked consumer on output 2, and what it does to the others
* Output 2 sinks the current of the consumer's PMOS diode (5 units of the gm
* bench's replica size, source on the consumer's supply, gate on drain on
* iout2); the diode's gate also drives the consumer's comparator tail
* (20 units, a 4:1 mirror), whose drain a bench pulse source drives between
* 0.05 and 0.7 V at 200 MHz with 50 ps edges through 100 ohm. The tail's
* gate-drain capacitance kicks the pin on every edge. Outputs 1, 3 and 4 sink
* from 1.0 V ammeters. The run starts at the operating point (nodesets, no
* uic), settles for 0.3 us and is clocked for 2 us; tools/kickback.py
* measures outputs 1, 3 and 4 against their currents before the clock.
.param vdd=1.8
.param tclk=0.3u
.include ../ip/tahgm.spice

vsup vs 0 dc {vdd}
rsup vs vdd 1
vpd pdin 0 dc 0
rpd pdin pd 1k
xdut vdd 0 pd iout1 iout2 iout3 iout4 ready
+ c1_0 c1_1 c1_2 c2_0 c2_1 c2_2 c3_0 c3_1 c3_2 c4_0 c4_1 c4_2 tahgm
.include codes.inc
xinvn rdyb ready 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xinvp rdyb ready vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
v1 iout1 0 dc 1.0
v3 iout3 0 dc 1.0
v4 iout4 0 dc 1.0
cw1 iout1 0 0.5p
cw2 iout2 0 0.5p
cw3 iout3 0 0.5p
cw4 iout4 0 0.5p

* the consumer: diode (5 units) and tail (20 units), each unit its own instance, on
* the consumer's own 1.8 V supply at every corner, so that the diode (Vsg up to
* 1.33 V, at ss_cold_low) holds the pin inside the outputs' 0.45-1.62 V range: the
* pin sits at 0.47 to 0.64 V over the corners
vc vc 0 dc 1.8
xcd1 iout2 iout2 vc vc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcd2 iout2 iout2 vc vc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcd3 iout2 iout2 vc vc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcd4 iout2 iout2 vc vc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcd5 iout2 iout2 vc vc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xct1  tl iout2 vc vc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xct2  tl iout2 vc vc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xct3  tl iout2 vc vc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xct4  tl iout2 vc vc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xct5  tl iout2 vc vc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xct6  tl iout2 vc vc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xct7  tl iout2 vc vc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xct8  tl iout2 vc vc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xct9  tl iout2 vc vc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xct10 tl iout2 vc vc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xct11 tl iout2 vc vc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xct12 tl iout2 vc vc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xct13 tl iout2 vc vc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xct14 tl iout2 vc vc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xct15 tl iout2 vc vc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xct16 tl iout2 vc vc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xct17 tl iout2 vc vc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xct18 tl iout2 vc vc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xct19 tl iout2 vc vc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xct20 tl iout2 vc vc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the comparator's clocked drive of the tail drain: 200 MHz, 50 ps edges, through 100 ohm
vk kin 0 dc 0.05 pulse(0.05 0.7 {tclk} 50p 50p 2.45n 5n)
rk kin tl 100

.include running_state.inc
* reltol 1e-4: at the default 1e-3 the ammeters' currents carry about 0.1 % of
* solver noise (seen here with the clock held still), the size of what is measured
.option method=gear reltol=1e-4
.tran 20p {tclk+2u} 0 20p
.save v(kin) v(iout2) i(v1) i(v3) i(v4) v(xdut.icas) v(xdut.vngf)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let vclk = v(kin)
let i1 = -i(v1)
let i3 = -i(v3)
let i4 = -i(v4)
let v2 = v(iout2)
let icas = v(xdut.icas)
let vngf = v(xdut.vngf)
wrdata kickback.dat vclk i1 i3 i4 v2 icas vngf
.endc
.end
