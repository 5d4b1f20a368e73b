* tahgm_core: k = 4 beta-multiplier core of the tahgm bias generator
*
* Function: M1 (4 units) runs at the current density at which
* gm1 = 1/R; M2 (16 units, k = 4) has R in its source. The PMOS mirror on
* top forces equal currents in both legs, so I = 2/(b1 R^2) (1 - 1/sqrt(k))^2
* and gm1 = 2/R (1 - 1/sqrt(k)) = 1/R in the square law. Every mirror is a
* wide-swing cascode: vnc and vpc come from the core's own bias legs
* (never from the supply), so the leg currents do not follow VDD.
* M1 is diode-connected at the top of its cascode (vng = drain of MNC1),
* the PMOS side at the bottom of its cascode (vpg = drain of MPC2).
* Two PMOS legs feed the mirror block: iref (10 uA, the output reference)
* and icas (2 uA, the output cascode bias).
*
* Ports:
*   vdd vss  supply
*   pd       power-down in, active high: vpg to vdd, vng and vnc to vss
*   pdb      power-down inverted (out)
*   vpg vpc  PMOS mirror gate and PMOS cascode gate (out, to start-up and ready)
*   vng vnc  NMOS mirror gate and NMOS cascode gate (out, to start-up)
*   iref     10 uA source into the mirror block's reference diode
*   icas     2 uA source into the mirror block's cascode bias stack
*
* Operating point (schematic, whole circuit, .op at tt 1.8 V 27 C):
*   10 uA a leg; vpg 0.67 V, vpc 0.48 V, vng 0.70 V, vnc 1.0 V; M1 drain
*   0.26 V (Vdsat 0.13 V), M2 source (I*R) 0.07 V.
* Headroom: the PMOS-diode leg needs VDD >= Vsg,p + Vds(MNC2) + Vds(M2) +
*   I*R; at ss -40 C that is about 1.5 V (the line sweep starts at 1.62 V).
*
.subckt tahgm_core vdd vss pd pdb vpg vpc vng vnc iref icas
* ---- PMOS mirror (gate vpg) and its cascodes (gate vpc) ----
XMP1A  a1   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ XMP1 unit 1 of 10: PMOS unit W=4 L=2 (1 uA), shared with the ready block's copies;
*   W/L 20 in all: Vov 0.08 V at 10 uA (|Vtp| 1.05 V) for headroom; L=2 for ro
XMP1B  a1   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ XMP1 unit 2 of 10
XMP1C  a1   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ XMP1 unit 3 of 10
XMP1D  a1   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ XMP1 unit 4 of 10
XMP1E  a1   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ XMP1 unit 5 of 10
XMP1F  a1   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ XMP1 unit 6 of 10
XMP1G  a1   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ XMP1 unit 7 of 10
XMP1H  a1   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ XMP1 unit 8 of 10
XMP1I  a1   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ XMP1 unit 9 of 10
XMP1J  a1   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ XMP1 unit 10 of 10
XMPC1 vng  vpc a1  vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* ^ cascode, W/L 20: Vdsat 0.08 V; holds MP1's drain at MP2's level
XMP2A  a2   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ XMP2 unit 1 of 10: the 1:1 mirror of the beta multiplier
XMP2B  a2   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ XMP2 unit 2 of 10
XMP2C  a2   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ XMP2 unit 3 of 10
XMP2D  a2   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ XMP2 unit 4 of 10
XMP2E  a2   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ XMP2 unit 5 of 10
XMP2F  a2   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ XMP2 unit 6 of 10
XMP2G  a2   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ XMP2 unit 7 of 10
XMP2H  a2   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ XMP2 unit 8 of 10
XMP2I  a2   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ XMP2 unit 9 of 10
XMP2J  a2   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ XMP2 unit 10 of 10
XMPC2 vpg  vpc a2  vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* ^ cascode; vpg is taken at its drain (wide-swing PMOS diode)
* ---- NMOS side: M1 (4 units), M2 (16 units) with R ----
XMNC1 vng  vnc n1  vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ^ cascode, W/L 8: Vdsat 0.10 V; vng at its drain (wide-swing NMOS diode)
XM1A  n1   vng vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ M1 unit 1 of 4 (unit W=2 L=2): W/L 4 in all, Vov 0.14 V at 10 uA (gm = 1/R)
XM1B  n1   vng vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ M1 unit 2 of 4
XM1C  n1   vng vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ M1 unit 3 of 4
XM1D  n1   vng vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ M1 unit 4 of 4
XMNC2 vpg  vnc n2  vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ^ cascode of M2, same as MNC1 so M1 and M2 see the same Vds
XM2A  n2   vng rs  vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ M2 unit 1 of 16 (k = 4 times M1); each unit its own instance for matching
XM2B  n2   vng rs  vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ M2 unit 2 of 16
XM2C  n2   vng rs  vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ M2 unit 3 of 16
XM2D  n2   vng rs  vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ M2 unit 4 of 16
XM2E  n2   vng rs  vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ M2 unit 5 of 16
XM2F  n2   vng rs  vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ M2 unit 6 of 16
XM2G  n2   vng rs  vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ M2 unit 7 of 16
XM2H  n2   vng rs  vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ M2 unit 8 of 16
XM2I  n2   vng rs  vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ M2 unit 9 of 16
XM2J  n2   vng rs  vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ M2 unit 10 of 16
XM2K  n2   vng rs  vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ M2 unit 11 of 16
XM2L  n2   vng rs  vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ M2 unit 12 of 16
XM2M  n2   vng rs  vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ M2 unit 13 of 16
XM2N  n2   vng rs  vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ M2 unit 14 of 16
XM2O  n2   vng rs  vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ M2 unit 15 of 16
XM2P  n2   vng rs  vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ M2 unit 16 of 16
XCN2  n2   vdd sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
* ^ supply rejection: a rising supply pushes C dV/dt into n2, which MNC2
*   passes on as less M2 current at vpg, cancelling the current that vpg's
*   capacitance to ground (its route, estimated in the top) takes from the
*   PMOS gate line; sized on the extracted core for the best worst corner
XR1   rs   r1  vss sky130_fd_pr__res_high_po_1p41 l=6.45
* ^ R segment 1 of 4: 221 ohm head + 325 ohm/sq body = 1.77 kOhm; R = 7.1 kOhm
*   sets 10 uA at tt; w=1.41 for matching and low head share
XR2   r1   r2  vss sky130_fd_pr__res_high_po_1p41 l=6.45
* ^ R segment 2 of 4
XR3   r2   r3  vss sky130_fd_pr__res_high_po_1p41 l=6.45
* ^ R segment 3 of 4
XR4   r3   vss vss sky130_fd_pr__res_high_po_1p41 l=6.45
* ^ R segment 4 of 4
* ---- cascode bias legs ----
XMP3A  a3   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ XMP3 unit 1 of 2: 2 uA for the vnc diode
XMP3B  a3   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ XMP3 unit 2 of 2
XMPC3 vnc  vpc a3  vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ its cascode, 1/5 of MPC1
XMNB  vnc  vnc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ^ weak diode, W/L 1/8: vnc = 1.0 V at 2.5 uA, which puts M1's drain at 0.26 V (> Vdsat 0.13)
XMN4  n4   vng vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ 1/4 of M1: 2.5 uA for the vpc diode
XMNC4 vpc  vnc n4  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ its cascode, 1/4 of MNC1
XMPB  vpc  vpc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ^ weak diode, W/L 1/2: vpc = vdd - 1.32 V at 2.5 uA, which leaves MP1..MP6 0.16 V of Vsd
* ---- legs to the mirror block ----
XMP5A  a5   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ XMP5 unit 1 of 10: iref = 10 uA, same units as the core legs
XMP5B  a5   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ XMP5 unit 2 of 10
XMP5C  a5   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ XMP5 unit 3 of 10
XMP5D  a5   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ XMP5 unit 4 of 10
XMP5E  a5   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ XMP5 unit 5 of 10
XMP5F  a5   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ XMP5 unit 6 of 10
XMP5G  a5   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ XMP5 unit 7 of 10
XMP5H  a5   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ XMP5 unit 8 of 10
XMP5I  a5   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ XMP5 unit 9 of 10
XMP5J  a5   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ XMP5 unit 10 of 10
XMPC5 iref vpc a5  vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* ^ cascode: iref does not move with the reference diode's voltage
XMP6A  a6   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ XMP6 unit 1 of 2: icas = 2 uA
XMP6B  a6   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ XMP6 unit 2 of 2
XMPC6 icas vpc a6  vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ its cascode, 1/5 of MPC1
* ---- power-down ----
XMPI  pdb  pd  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ^ pd inverter, L=0.5 to keep its crowbar current small on slow pd edges
XMNI  pdb  pd  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ^ pd inverter
XMSP  vpg  pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ^ pd: vpg to vdd (every PMOS leg off); pulls ~3 pF of gates up in ~0.1 us
XMSN1 vng  pd  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ^ pd: vng to vss (M1, M2 and the start-up's sense off)
XMSN2 vnc  pd  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ^ pd: vnc to vss (every NMOS cascode off)
.ends tahgm_core
