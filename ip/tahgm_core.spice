* tahgm_core: k = 4 beta-multiplier core with wide-swing cascoded mirrors and its own cascode bias
.subckt tahgm_core vdd vss pd pdb vpg vpc vng vnc iref icas
* ---- PMOS legs on vpg, each behind a cascode on vpc. Unit W=6 L=3 (1 uA), the ready
* block's copies use it too (the start-up's headroom replica its L and density); 10 units
* (W/L 20) a 10 uA leg for Vov ~0.09 V (headroom); 18 um^2 a unit, since MP2's threshold
* against MP1's and MP5's carries most of sigma(gm*R) (review table, R18): 1.0 % from
* the PMOS against 1.5 % with W=4 L=2; cascodes W/L 20 (Vdsat ~0.08 V) ----
* MP1 (10 units), M1's leg
XMP1A  a1   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP1B  a1   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP1C  a1   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP1D  a1   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP1E  a1   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP1F  a1   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP1G  a1   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP1H  a1   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP1I  a1   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP1J  a1   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPC1 vng  vpc a1  vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* ^ holds MP1's drain at MP2's level
* MP2 (10 units), M2's leg: the 1:1 mirror of the beta multiplier
XMP2A  a2   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP2B  a2   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP2C  a2   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP2D  a2   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP2E  a2   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP2F  a2   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP2G  a2   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP2H  a2   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP2I  a2   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP2J  a2   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPC2 vpg  vpc a2  vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* ^ vpg is taken at its drain: the wide-swing PMOS diode
* ---- NMOS side: units W=4 L=4, each its own instance; M1 4 units (W/L 4, Vov ~0.15 V
* at 10 uA, so gm1 = 1/R in the square law; M2's body effect lowers it, and the
* consumer's replica is 5 units at this current), M2 16 units (k = 4) with R in its
* source. 16 um^2 a unit: M1 against M2 puts their threshold difference on I*R ~70 mV,
* 0.5 % of sigma(gm*R) against 1.1 % with W=2 L=2 (review table, R18). The start-up's
* copies of M1 and the gm bench's replica use this unit ----
XMNC1 vng  vnc n1  vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ^ cascode W/L 8 (Vdsat ~0.10 V); vng is taken at its drain: the wide-swing NMOS diode
XM1A  n1   vng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1B  n1   vng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1C  n1   vng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1D  n1   vng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNC2 vpg  vnc n2  vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ^ as MNC1, so M1 and M2 see the same Vds
XM2A  n2   vng rs  vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2B  n2   vng rs  vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2C  n2   vng rs  vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2D  n2   vng rs  vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2E  n2   vng rs  vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2F  n2   vng rs  vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2G  n2   vng rs  vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2H  n2   vng rs  vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2I  n2   vng rs  vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2J  n2   vng rs  vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2K  n2   vng rs  vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2L  n2   vng rs  vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2M  n2   vng rs  vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2N  n2   vng rs  vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2O  n2   vng rs  vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2P  n2   vng rs  vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCN2  n2   vdd sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
* ^ supply rejection: a rising supply pushes C dV/dt into n2, which MNC2 passes on as
*   less M2 current at vpg; w = l swept by the psrr bench on the extracted macro with its
*   routes (design notes, note 42): 6.5 um balances ff_cold against ss_cold_low (24.7
*   and 25.4 dB); no single size reaches 30 dB at ff_cold
* R: 4 segments, ~6.9 kOhm in all for 10 uA at tt (the gm bench reads its copy of R);
* w=2.85 for matching (0.20 % a string against 0.45 % at w=1.41, the head's share
* halved) and a small share of contact resistance
XR1   rs   r1  vss sky130_fd_pr__res_high_po_2p85 l=13.92
XR2   r1   r2  vss sky130_fd_pr__res_high_po_2p85 l=13.92
XR3   r2   r3  vss sky130_fd_pr__res_high_po_2p85 l=13.92
XR4   r3   vss vss sky130_fd_pr__res_high_po_2p85 l=13.92
* ---- cascode bias legs: MP3 (2 units, 2 uA) into the vnc diode, MN4 into the vpc diode;
* each cascode at its leg's density (1/5 of MPC1, 1/4 of MNC1) ----
XMP3A  a3   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP3B  a3   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPC3 vnc  vpc a3  vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB  vnc  vnc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ^ weak diode, W/L 1/8: vnc high enough to keep M1's drain above its Vdsat
XMN4  n4   vng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ 1/4 of M1: 2.5 uA for the vpc diode
XMNC4 vpc  vnc n4  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB  vpc  vpc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ^ weak diode, W/L 1/2: vpc low enough to leave every PMOS leg its Vsd above Vdsat
XCPC  vdd  vpc vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ^ PMOS capacitor, 0.84 pF from vpc to vdd (vpc sits ~1.3 V below vdd, in inversion): vpc
*   follows the supply above 1 MHz, so the PMOS cascodes keep their Vsd; the start-up's hold
*   pulls it low in tens of ns
* ---- legs to the mirror block, on the PMOS unit: iref 10 units (10 uA), icas 2 units
* (2 uA); cascodes at MPC1's density ----
XMP5A  a5   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP5B  a5   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP5C  a5   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP5D  a5   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP5E  a5   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP5F  a5   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP5G  a5   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP5H  a5   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP5I  a5   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP5J  a5   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPC5 iref vpc a5  vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP6A  a6   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP6B  a6   vpg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPC6 icas vpc a6  vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- power-down: pd inverter to pdb, then vpg to vdd (every PMOS leg off), vng to
* vss (M1, M2 and the start-up's sense off) and vnc to vss (every NMOS cascode off) ----
XMPI  pdb  pd  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ^ L=0.5 keeps its crowbar current small on slow pd edges
XMNI  pdb  pd  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSP  vpg  pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ^ pulls vpg's ~3.5 pF (its devices at tt, extracted) up: 0.4 V of its 1.13 V in a
*   20 ns pd pulse at tt; the restart rows hold (restart bench)
XMSN1 vng  pd  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN2 vnc  pd  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tahgm_core
