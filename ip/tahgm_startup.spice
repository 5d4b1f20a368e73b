* tahgm_startup: current-sensing start-up with Schmitt feedback, delayed release and headroom replica
.subckt tahgm_startup vdd vss pd inj vpc vng vnc icas st std
* ---- current sense: the current that has passed the whole loop, not the node driven ----
XMS   sa   vng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ 1/4 of M1 at M1's L: 2.5 uA at tt
XMSC  sns  vnc sa  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ on vnc: nothing is sensed while the core's cascodes are off
* threshold load: two long PMOS in series, gates at vss, 0.2-0.5 uA over
* corners, so st releases at 6-31 % of the final sense current
XML1  lm   vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XML2  sns  vss lm  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- Schmitt inverter sns -> s1 (1: core running) ----
* logic below Vtn + |Vtp| at ss: short stacks, L=0.5, PMOS twice the NMOS width
XMQP1 qp   sns vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMQP2 s1   sns qp  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMQN2 s1   sns qn  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMQN1 qn   sns vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* feedback from s1, minimum size: a small hysteresis
XMQFP qp   s1  vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMQFN qn   s1  vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- pdl = NOT pd; en = NOR(s1, pd), enb = NOT en ----
XMIP  pdl  pd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMIN  pdl  pd  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMEP1 ep   s1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMEP2 en   pd  ep  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMEN1 en   s1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMEN2 en   pd  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBP  enb  en  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBN  enb  en  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- injection and cascode hold while en = 1 (gated off by pd) ----
XMINJ inj  en  vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ^ ~20 uA at Vgs = vdd pulls vpg's ~3.5 pF (the core's W=6 L=3 units at tt) down by
*   1.1 V in ~0.2 us (C V / I); L=2 keeps its
*   leakage at Vgs = 0 far below 10 nA at 125 C
XMHV  vpc  en  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ^ vpc low: PMOS cascodes on; only the core's weak vpc diode fights it
XMHN  vnc  enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ^ vnc high: NMOS cascodes on
XMHI  icas enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ^ icas high, and every output cascode gate behind its 100 kOhm: the mirror's ~5 pF of
*   decoupling would take ~3 us from icas's own 1.5 uA at ss; ~100 uA here
* ---- st = NAND(s1, pdl) ----
XMTP1 st   s1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMTP2 st   pdl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMTN1 st   s1  tn  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTN2 tn   pdl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- delay: Cd cleared while st = 1 or the replica lacks headroom (hdb = 1),
* charged by a copy of the core current once both have released, until d passes
* the reference line's own Vgs (the detector below): t = Cd*Vtrip/Ic, Ic = Icore/20,
* ~1.1 pF (the MIM unit, the detector's gate, d's wires; extracted) * 0.67 V / 0.5 uA
* = 1.5 us at tt. It scales as the reference line's charge, Cref*Vref/Icore with
* ~10 pF behind the filter's bypass: C/I, MIM against MIM at each cap corner; the
* bypass's own time constant follows the transistors, not Icore (design notes,
* note 36) ----
XMDN  d    st  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ clears Cd in a few ns: de falls within a 20 ns pd pulse (14 ns at ss, extracted)
XMDN2 d    hdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ brown-out: the same clear from the headroom replica
* the copy: M1's unit on vng behind a cascode on vnc, as the sense, so it counts only
* current that has passed the whole loop, and nothing on vpg, whose capacitance to
* ground the supply rejection pays for: five units in series, Icore/20
XMDS1 ds1  vng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDS2 ds2  vng ds1 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDS3 ds3  vng ds2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDS4 ds4  vng ds3 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDS5 ds   vng ds4 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDSC dm   vnc ds  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ runs all the time (0.5 uA at tt): switched off, it kicked vng (design notes, note 36)
XMDM  dm   dm  vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMDC  dq   dm  vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
* ^ a diode and a 1:1 charge copy, on the core's PMOS unit
XMDP  dr   st  dq  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMDP2 d    hdb dr  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* ^ the copy reaches Cd only once st and hdb have both released
XCD   d    vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
* ^ 1.06 pF of MIM (20.5 um before the codes): the mirror's 28 output units load vngf,
*   so the reference line settles ~15 % later; at ss_cold_low ready follows the outputs
*   of a pd release by 0.30 us (schematic, restart bench) (design notes, notes 36 and 47)
* ---- level detector d -> db: NMOS at the mirror reference's current density against
* a copy of the core current, so db falls as d passes the reference's Vgs ----
XMDK  db   d   vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
* ^ one unit of the mirror's array at Icore/20, 1/5 of the reference's density: db
*   falls as d passes the reference's Vgs less 60-100 mV
XMDL  dl   dm  vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMDLS db   de  dl  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* ^ the detector's load, the diode's 1:1 copy, off once the delay has ended (de = 1)
XMDKP d    db  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ^ holds d at vdd once db has fallen; the clears overpower it
XMDU1 db   enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDU2 db   hd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ^ db high while the core starts (enb = 0) or lacks headroom (hd = 0, also in pd),
*   which also turns the load back on
* ---- Schmitt inverter db -> de (1: delay ended) ----
XMRP1 rp   db  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMRP2 de   db  rp  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMRN2 de   db  rn  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRN1 rn   db  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRFP rp   de  vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRFN rn   de  vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- headroom replica of the core's PMOS-diode leg: hd = 1 while it has headroom ----
* Rh adds I*Rh (~0.19 V at 2.5 uA) to the replica's supply need, so hd trips
* above the supply at which the core reaches 99 % and below 1.62 V
XRH1  vdd  hs   vss sky130_fd_pr__res_high_po_0p35 l=88
XMHP  hp   hp   hs  vdd sky130_fd_pr__pfet_01v8 w=15 l=3 ad=4.35 as=4.35 pd=30.58 ps=30.58
* ^ PMOS diode at the core's L and density (1/4 of MP2)
XMHC  hp   vnc  hn  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ 1/4 of the core's NMOS cascode
XMHM  hn   vng  vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ one M1 unit: 2.5 uA while the replica has headroom
XRH2  vdd  hq   vss sky130_fd_pr__res_high_po_0p35 l=88
XMHQ  hd   hp   hq  vdd sky130_fd_pr__pfet_01v8 w=15 l=3 ad=4.35 as=4.35 pd=30.58 ps=30.58
* ^ with XRH2, an exact copy of the replica's current into hd
XMHKC hd   vnc  hkc vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ cascode as XMHC: the threshold devices see the replica unit's Vds, so the
*   comparison is a ratio of units, not of drain voltages
XMHK  hkc  vng  vss vss sky130_fd_pr__nfet_01v8 w=3.44 l=4 ad=1 as=1 pd=7.46 ps=7.46
* ^ 0.86 of an M1 unit: the threshold while hd = 1
XMHS  hk   vng  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMHW  hkc  hdb  hk  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ^ ~0.024 of a unit more while hd = 0 (tt): 38 to 45 mV of supply hysteresis over the
*   corners (headroom bench, extracted), so a
*   supply resting near the trip, or ripple on it, cannot hold std high
XMHIP hdb  hd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMHIN hdb  hd  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMHPD hd   pd  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ^ in power-down the comparator is unbiased (vng = vnc = 0) and hd would drift
*   by leakage through hdb's threshold for tens of ms, a crowbar current in the
*   inverter; held at 0 (no headroom) it keeps Cd cleared until the core runs
* ---- std = NAND(de, hd, pdl): pd sets std two gates after it rises, so
* std is high before a 20 ns pd pulse ends, and ready stays masked ----
XMSP1 std  de  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMSP2 std  hd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMSP3 std  pdl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMSN1 std  de  sn  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSN2 sn   hd  sn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSN3 sn2  pdl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends tahgm_startup
