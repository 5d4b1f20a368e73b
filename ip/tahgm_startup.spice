* tahgm_startup: current-sensing start-up of the tahgm bias generator
*
* Function: a small NMOS copy on vng, behind a cascode on vnc, senses the
* current that has passed the core's loop (not the node the start-up
* drives). Against a weak PMOS threshold load it makes sns; a Schmitt
* inverter gives s1 (high = core running). While s1 = 0 and pd = 0,
* en = 1: the injection device pulls the core's vpg down through `inj`
* (joined to vpg in the top) and two small devices hold vpc low and vnc
* high, so every cascode conducts. Once the sensed current passes the
* threshold, injection and hold are released (injection at Vgs = 0).
* st = 1 while the core is not running or pd = 1; std falls only when
* (a) st has been 0 for the delay of a kit RC (res_high_po, MIM) into a
* second Schmitt, and (b) a headroom replica of the core's PMOS-diode leg,
* which needs ~0.1 V more supply than the core's own, carries its full
* current, so the core has supply to spare. std masks bias-ready and closes the
* filter's bypass; pd arms st and std but gates off injection and hold,
* so nothing fights the core's pd switches.
*
* Ports:
*   vdd vss  supply
*   pd       power-down in, active high
*   inj      injection drain (joined to the core's vpg in the top)
*   vpc      core PMOS cascode gate (held low while en = 1)
*   vng vnc  core NMOS gate and cascode gate (sensed; vnc held high while en = 1)
*   st       1 while the core is not running, or pd = 1 (out)
*   std      st delayed on its falling edge, held high without headroom (out)
*
* Threshold: the sense copy is 1/4 of M1 (2.5 uA at tt); the load is two
* W=0.5 L=20 PMOS in series with their gates at vss (about 0.2-0.5 uA over
* corners), so st releases at 10-30 % of the final sense current.
* Logic runs below Vtn + |Vtp| at ss: short stacks, L=0.5, slow is fine.
*
.subckt tahgm_startup vdd vss pd inj vpc vng vnc st std
* ---- current sense and threshold ----
XMS   sa   vng vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ 1/4 of M1's W at M1's L: 2.5 uA at tt, sensed current of the whole loop
XMSC  sns  vnc sa  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ cascode on vnc: no current is sensed while the core's cascodes are off
XML1  lm   vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ^ threshold load, upper half: long PMOS, gate at vss, ~0.3 uA with XML2
XML2  sns  vss lm  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ^ threshold load, lower half (L=20 is the longest bin; two in series)
* ---- Schmitt inverter sns -> s1 (s1 = 1: core running) ----
XMQP1 qp   sns vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* ^ Schmitt pull-up stack, lower threshold set by XMQFP against it
XMQP2 s1   sns qp  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* ^ Schmitt pull-up stack, output side
XMQN2 s1   sns qn  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ^ Schmitt pull-down stack, output side
XMQN1 qn   sns vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ^ Schmitt pull-down stack, upper threshold set by XMQFN against it
XMQFP qp   s1  vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ^ Schmitt feedback from the output s1: minimum size, a small hysteresis
XMQFN qn   s1  vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ^ Schmitt feedback from the output s1
* ---- local pd inverter ----
XMIP  pdl  pd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* ^ minimum logic, PMOS twice the NMOS width
XMIN  pdl  pd  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ^ minimum logic
* ---- en = NOR(s1, pd): injection and cascode hold, off in power-down ----
XMEP1 ep   s1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* ^ NOR pull-up, series
XMEP2 en   pd  ep  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* ^ NOR pull-up, series
XMEN1 en   s1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ^ NOR pull-down
XMEN2 en   pd  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ^ NOR pull-down
XMBP  enb  en  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* ^ en inverter for the vnc hold
XMBN  enb  en  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ^ en inverter
* ---- injection and cascode hold ----
XMINJ inj  en  vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ^ injection: ~20 uA at Vgs = vdd pulls vpg's ~3 pF down in < 0.2 us;
*   L=2 keeps its leakage at Vgs = 0 far below 10 nA at 125 C
XMHV  vpc  en  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ^ holds vpc low while en = 1 (PMOS cascodes on); only a weak diode fights it
XMHN  vnc  enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ^ holds vnc high while en = 1 (NMOS cascodes on) against the weak vnc diode
* ---- st = NAND(s1, pdl) ----
XMTP1 st   s1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* ^ NAND pull-up
XMTP2 st   pdl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* ^ NAND pull-up
XMTN1 st   s1  tn  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ^ NAND pull-down, series
XMTN2 tn   pdl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ^ NAND pull-down, series
* ---- delay: d is cleared at once while st = 1 and charges through Rd after ----
XMDN  d    st  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ clears Cd in < 20 ns (a 20 ns pd pulse re-arms std fully)
XMDP  dr   st  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* ^ charges Cd through Rd once st = 0
XRD1  dr   d1  vss sky130_fd_pr__res_high_po_0p35 l=75
* ^ Rd segment 1 of 4: narrow high-po, ~70 kOhm each, Rd ~ 0.28 MOhm
XRD2  d1   d2  vss sky130_fd_pr__res_high_po_0p35 l=75
* ^ Rd segment 2 of 4
XRD3  d2   d3  vss sky130_fd_pr__res_high_po_0p35 l=75
* ^ Rd segment 3 of 4
XRD4  d3   d   vss sky130_fd_pr__res_high_po_0p35 l=75
* ^ Rd segment 4 of 4
XCD   d    vss sky130_fd_pr__cap_mim_m3_1 w=52 l=52
* ^ Cd ~ 5.4 pF: Rd Cd ~ 1.5 us; std falls ~1.6 us after st at tt and ~2.3 us at
*   ss -40 C, where the outputs take ~1.7 us after release to settle (restart
*   bench, schematic): the reference line slews at the core current
* ---- second Schmitt inverter d -> db ----
XMRP1 rp   d   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* ^ Schmitt pull-up stack (a slow RC edge must not chatter std)
XMRP2 db   d   rp  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* ^ Schmitt pull-up stack, output side
XMRN2 db   d   rn  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ^ Schmitt pull-down stack, output side
XMRN1 rn   d   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ^ Schmitt pull-down stack
XMRFP rp   db  vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ^ Schmitt feedback from db
XMRFN rn   db  vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ^ Schmitt feedback from db
XMEIP de   db  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* ^ de = NOT db: 1 once the delay has run
XMEIN de   db  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ^ de inverter
* ---- headroom replica of the core's PMOS-diode leg ----
XRH1  vdd  hs   vss sky130_fd_pr__res_high_po_0p35 l=75
* ^ Rh ~ 71 kOhm: at 2.5 uA it adds ~0.18 V to the replica's supply need
*   (~0.11 V above the core's, whose M2 has I*R = 0.07 V); it scales with
*   the core current, so the margin is widest at ff where the core's
*   current falls off most gently with supply
XMHP  hp   hp   hs  vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ^ PMOS diode at the core's density (1/4 of MP2): the core's Vsg
XMHC  hp   vnc  hn  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ 1/4 of the core's NMOS cascode (same gate vnc, same L)
XMHM  hn   vng  vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ one unit of M1 (same gate vng): 2.5 uA while the replica has headroom
XRH2  vdd  hq   vss sky130_fd_pr__res_high_po_0p35 l=75
* ^ as XRH1, so that XMHQ copies the replica's current exactly
XMHQ  hd   hp   hq  vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ^ copy of the replica's current into hd
XMHK  hd   vng  vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=2 ad=0.52 as=0.52 pd=4.18 ps=4.18
* ^ 0.9 of an M1 unit: hd = 1 (headroom) once the replica carries > 90 % of
*   its share. Simulated (schematic, dc supply sweeps): hd trips at
*   1.46-1.58 V over tt, ss, ff, -40 and 125 C and res/cap crossed, 0.09-0.19 V
*   above the supply at which the core current reaches 99 % of its final value
* ---- std = NAND(de, hd) ----
XMSP1 std  de  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* ^ NAND pull-up
XMSP2 std  hd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* ^ NAND pull-up
XMSN1 std  de  sn  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ^ NAND pull-down, series
XMSN2 sn   hd  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ^ NAND pull-down, series
.ends tahgm_startup
