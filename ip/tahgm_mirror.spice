* tahgm_mirror: cascoded NMOS output mirror of the tahgm bias generator
*
* Function: a wide-swing cascoded reference diode takes the core current
* (10 uA into iref) and copies it to four cascoded 10 uA sinks (iout1..4)
* and two cascoded 2.5 uA sense legs for the bias-ready comparator. The
* output and sense gates sit on vngf, the RC-filtered copy of the
* reference gate (tahgm_filter: in = iref, out = vngf). The cascode line
* is the icas node itself: 2 uA from the core into a weak diode, so the
* output cascodes have a bias of their own, apart from the core's.
*
* Every current-setting device is one unit, W=2.5 L=6 (15 um^2), its own
* instance: the reference and each output are 4 units (60 um^2), each
* sense leg 1 unit. Ratios are then set by unit counts alone, over every
* corner (the ready block's PMOS copies are built the same way from the
* core's PMOS unit).
*
* Ports:
*   vss      ground and body of every device
*   iref     reference input: 10 uA in; drain of the reference cascode and
*            gate of the reference units (filter input)
*   icas     cascode bias input: 2 uA in; it is the cascode gate line
*   vngf     filtered gate line of the outputs and sense legs
*   iout1..4 output sinks, 10 uA each (drains of the output cascodes)
*   isense1  sense sink, 1 unit = 0.25 x an output (ready window, low side)
*   isense2  sense sink, 1 unit = 0.25 x an output (ready window, high side)
*
* Sizing:
*   4 units (60 um^2 in all) at 10 uA: Vgs - Vth = 0.23 V, gm/I = 8.4 /V
*     at tt (schematic op), so sigma(dI/I) = (gm/I) * A_VT / sqrt(W L) =
*     8.4 * 3.4 mV / 7.75 = 0.37 % per output, 0.52 % between two: 3 sigma
*     1.6 %. L=5 (50 um^2) gave 3 sigma 2.01 % in the 30-sample run.
*   output cascode W=10 L=1 at 10 uA: Vdsat ~ 0.1 V; with the output
*     units' drains held near 0.3 V each output stays in saturation down
*     to ~0.4 V at its drain (V_DS,sat(out) + V_DS,sat(cas) <= 0.45 V).
*   cascode bias: one weak diode (W=0.42 L=5) on the 2 uA icas leg sets the
*     cascode gate line ~0.32 V above the output units' gate-source drop
*     plus the cascodes' own; a two-device self-cascode stack here was
*     dropped because every dc sweep point then fell back to gmin stepping
*     (design notes, note 7).
*
.subckt tahgm_mirror vss iref icas vngf iout1 iout2 iout3 iout4 isense1 isense2
* ---- reference: 4 units, wide-swing cascoded, gate on iref ----
XMR1  xr    iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
* ^ reference unit 1 of 4 (unit of the matched array, 15 um^2)
XMR2  xr    iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
* ^ reference unit 2 of 4
XMR3  xr    iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
* ^ reference unit 3 of 4
XMR4  xr    iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
* ^ reference unit 4 of 4
XMRC  iref  icas xr  vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ^ reference cascode: as the output cascodes, so the reference units see their Vds
* ---- output 1: 4 units on vngf, cascode on icas ----
XMO1a xo1   vngf vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
* ^ output 1 unit 1 of 4
XMO1b xo1   vngf vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
* ^ output 1 unit 2 of 4
XMO1c xo1   vngf vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
* ^ output 1 unit 3 of 4
XMO1d xo1   vngf vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
* ^ output 1 unit 4 of 4
XMC1  iout1 icas xo1 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ^ output 1 cascode: Vdsat ~0.1 V at 10 uA, L=1 for output resistance
* ---- output 2: 4 units on vngf, cascode on icas ----
XMO2a xo2   vngf vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
* ^ output 2 unit 1 of 4
XMO2b xo2   vngf vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
* ^ output 2 unit 2 of 4
XMO2c xo2   vngf vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
* ^ output 2 unit 3 of 4
XMO2d xo2   vngf vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
* ^ output 2 unit 4 of 4
XMC2  iout2 icas xo2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ^ output 2 cascode: Vdsat ~0.1 V at 10 uA, L=1 for output resistance
* ---- output 3: 4 units on vngf, cascode on icas ----
XMO3a xo3   vngf vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
* ^ output 3 unit 1 of 4
XMO3b xo3   vngf vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
* ^ output 3 unit 2 of 4
XMO3c xo3   vngf vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
* ^ output 3 unit 3 of 4
XMO3d xo3   vngf vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
* ^ output 3 unit 4 of 4
XMC3  iout3 icas xo3 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ^ output 3 cascode: Vdsat ~0.1 V at 10 uA, L=1 for output resistance
* ---- output 4: 4 units on vngf, cascode on icas ----
XMO4a xo4   vngf vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
* ^ output 4 unit 1 of 4
XMO4b xo4   vngf vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
* ^ output 4 unit 2 of 4
XMO4c xo4   vngf vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
* ^ output 4 unit 3 of 4
XMO4d xo4   vngf vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
* ^ output 4 unit 4 of 4
XMC4  iout4 icas xo4 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ^ output 4 cascode: Vdsat ~0.1 V at 10 uA, L=1 for output resistance
* ---- sense legs for the ready comparator: 1 unit each ----
XMS1  xs1   vngf vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
* ^ sense 1: one unit = 2.5 uA at 10 uA out
XMS1C isense1 icas xs1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=6.58 ps=6.58
* ^ cascode at the output density (1/4 of an output cascode)
XMS2  xs2   vngf vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
* ^ sense 2: one unit = 2.5 uA at 10 uA out
XMS2C isense2 icas xs2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=6.58 ps=6.58
* ^ cascode at the output density
* ---- cascode bias (icas is the cascode gate line) ----
XMB   icas  icas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ^ weak diode, W/L 1/12 at 2 uA: icas ~1.04 V, which holds the output units'
*   drains at 0.32 V tt, 0.36 V ss, 0.29 V ff (schematic op at 27 C)
* ---- layout dummies of the matched array (row ends) ----
XMD1  vss   vss  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
* ^ dummy unit, every terminal on vss
XMD2  vss   vss  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
* ^ dummy unit, every terminal on vss
XMD3  vss   vss  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
* ^ dummy unit, every terminal on vss
XMD4  vss   vss  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
* ^ dummy unit, every terminal on vss
.ends tahgm_mirror
