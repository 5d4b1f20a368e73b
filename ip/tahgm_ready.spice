* tahgm_ready: bias-ready window current comparator of tahgm
*
* Function: two PMOS copies of the core current (vpg, cascode vpc), built
* from the core's own PMOS unit (copy A 2 units = 0.2 x, copy B 3 units =
* 0.3 x the core leg), are set against the mirror block's two sense legs
* (one NMOS output unit each, 0.25 x an output). ok1 (outputs >= 0.8 x
* core) AND ok2 (outputs <= 1.2 x core) make the window; both ratios are
* unit counts, so they hold over corners. ready = window AND NOT std AND
* NOT pd, buffered.
* A collapse of either current, or a pd pulse, drops ready at once; a
* keeper on isense1 keeps ready low when every current is near zero;
* std holds it low through start-up, since the outputs and the core rise
* together and the window alone cannot tell a settled output.
*
* Ports:
*   vdd vss          supply
*   pd               power-down in, active high (ready = 0)
*   std              start-up mask in (ready = 0 while 1)
*   vpg vpc          core PMOS mirror gate and cascode gate
*   isense1 isense2  comparator nodes: the sense legs of the mirror sink here
*   ready            bias-ready out
*
* Current: copies 2 + 3 uA at tt, keeper ~0.1 uA; the logic draws nothing static.
*
.subckt tahgm_ready vdd vss pd std vpg vpc isense1 isense2 ready
XMA1  aa1 vpg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ copy A unit 1 of 2: the core's PMOS unit (W=4 L=2, 1 uA), gate vpg
XMA2  aa2 vpg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ copy A unit 2: copy A = 2 uA = 0.2 x the core leg
XMAC1 isense1   vpc aa1 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ cascode on vpc: the copy does not move with the comparator node
XMAC2 isense1   vpc aa2 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ cascode of unit 2
XMKA1 isense1 vss k1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ^ keeper, 1 of 6 in series, gates at vss: ~0.06-0.16 uA over corners into
*   isense1, so that ok1 = 0 (not ready) when every current is near zero or
*   the core creeps at nA; well below the 0.3-0.5 uA by which isense1 beats
*   copy A in operation
XMKA2 k1   vss k2  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ^ keeper 2 of 6 (L=20 is the longest bin)
XMKA3 k2   vss k3  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ^ keeper 3 of 6
XMKA4 k3   vss k4  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ^ keeper 4 of 6
XMKA5 k4   vss k5  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ^ keeper 5 of 6
XMKA6 k5   vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ^ keeper 6 of 6
XMB1  bb1 vpg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ copy B unit 1 of 3: copy B = 3 uA = 0.3 x the core leg
XMB2  bb2 vpg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ copy B unit 2 of 3
XMB3  bb3 vpg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ copy B unit 3 of 3
XMBC1 isense2 vpc bb1 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ cascode on vpc
XMBC2 isense2 vpc bb2 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ cascode of unit 2
XMBC3 isense2 vpc bb3 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ cascode of unit 3
XMO1P ok1 isense1   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* ^ ok1 = NOT isense1: 1 while isense1 (0.25 x out) beats copy A (0.2 x core):
*   outputs above 0.8 x the core current
XMO1N ok1 isense1   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ^ inverter
XMNP1 nok ok1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* ^ nok = NAND(ok1, isense2): isense2 high while copy B (0.3 x core) beats
*   isense2 (0.25 x out): outputs below 1.2 x the core current
XMNP2 nok isense2   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* ^ NAND pull-up
XMNN1 nok ok1 nn  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ^ NAND pull-down, series
XMNN2 nn  isense2   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ^ NAND pull-down, series
XMRP1 r1  nok vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1
* ^ r0 = NOR(nok, std, pd): three-PMOS stack, 1.5 x wider
XMRP2 r2  std r1  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1
* ^ NOR pull-up stack
XMRP3 r0  pd  r2  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1
* ^ NOR pull-up stack
XMRN1 r0  nok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ^ NOR pull-down
XMRN2 r0  std vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ^ NOR pull-down
XMRN3 r0  pd  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ^ NOR pull-down
XMU1P rb  r0  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* ^ buffer stage 1
XMU1N rb  r0  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ^ buffer stage 1
XMU2P ready rb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ buffer stage 2: drives the consumer (an inverter input and wire)
XMU2N ready rb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ^ buffer stage 2
.ends tahgm_ready
