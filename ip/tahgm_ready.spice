* tahgm_ready: bias-ready window current comparator
.subckt tahgm_ready vdd vss pd std vpg vpc isense1 isense2 ready
* ---- copies of the core current on the core's PMOS unit (W=6 L=3, 1 uA), gates on vpg,
* each unit behind its own cascode on vpc so a copy does not move with its comparator node:
* copy A 2 units (0.2 x the core leg) into isense1, copy B 3 units (0.3 x) into isense2 ----
* copy A
XMA1  aa1 vpg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMA2  aa2 vpg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMAC1 isense1   vpc aa1 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAC2 isense1   vpc aa2 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* keeper into isense1: 6 PMOS in series (L=20, the longest bin), gates at vss, a current well
* below the margin by which isense1 beats copy A in operation, so that ok1 = 0 (not ready)
* when every current is near zero or the core creeps at nA
XMKA1 isense1 vss k1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMKA2 k1   vss k2  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMKA3 k2   vss k3  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMKA4 k3   vss k4  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMKA5 k4   vss k5  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMKA6 k5   vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* copy B
XMB1  bb1 vpg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMB2  bb2 vpg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMB3  bb3 vpg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMBC1 isense2 vpc bb1 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBC2 isense2 vpc bb2 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBC3 isense2 vpc bb3 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- ok1 = NOT isense1: 1 while isense1 (0.25 x an output) beats copy A (0.2 x the core),
* i.e. outputs above 0.8 x the core current ----
XMO1P ok1 isense1   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMO1N ok1 isense1   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- nok = NAND(ok1, isense2); isense2 is high while copy B (0.3 x the core) beats
* isense2 (0.25 x an output), i.e. outputs below 1.2 x the core current ----
XMNP1 nok ok1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNP2 nok isense2   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNN1 nok ok1 nn  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNN2 nn  isense2   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- r0 = NOR(nok, std, pd): the three-PMOS stack 1.5 x wider ----
XMRP1 r1  nok vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMRP2 r2  std r1  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMRP3 r0  pd  r2  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMRN1 r0  nok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRN2 r0  std vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRN3 r0  pd  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- two-stage buffer to ready; stage 2 drives the consumer (an inverter input and wire) ----
XMU1P rb  r0  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMU1N rb  r0  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU2P ready rb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU2N ready rb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- pull-down on ready that needs no working logic: below about 0.7 V of supply no gate
* of the chain has gain and ready would follow leakage and its load's coupling to the
* supply; 4 x 100.5 kOhm (tt) holds it at R*C*dV/dt, 16 mV for 25 fF on a 1 us ramp,
* and costs VDD/R (4.5 uA at tt) only while ready is high ----
XRPD1 ready rp1 vss sky130_fd_pr__res_high_po_0p35 l=100
XRPD2 rp1   rp2 vss sky130_fd_pr__res_high_po_0p35 l=100
XRPD3 rp2   rp3 vss sky130_fd_pr__res_high_po_0p35 l=100
XRPD4 rp3   vss vss sky130_fd_pr__res_high_po_0p35 l=100
.ends tahgm_ready
