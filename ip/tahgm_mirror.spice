* tahgm_mirror: cascoded NMOS output mirror with its own cascode bias, one matched array
.subckt tahgm_mirror vss iref icas vngf iout1 iout2 iout3 iout4 isense1 isense2
* every current-setting device is one unit, W=2.5 L=6 (15 um^2), its own instance,
* so each draws its own mismatch and every ratio is a unit count at every corner
* ---- reference: 4 units, wide-swing cascoded, gate on iref (the filter's input) ----
XMR1  xr    iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMR2  xr    iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMR3  xr    iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMR4  xr    iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMRC  iref  icas xr  vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ^ as the output cascodes, so the reference units see the outputs' Vds
* ---- outputs 1 to 4: 4 units each on vngf, 60 um^2 an output for the 2 % pair row;
* cascode W=10 L=1: Vdsat ~0.1 V at 10 uA, L=1 for output resistance; its gate gk
* reaches icas through its own RGk (below) ----
XMO1a xo1   vngf vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMO1b xo1   vngf vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMO1c xo1   vngf vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMO1d xo1   vngf vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMC1  iout1 g1   xo1 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMO2a xo2   vngf vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMO2b xo2   vngf vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMO2c xo2   vngf vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMO2d xo2   vngf vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMC2  iout2 g2   xo2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMO3a xo3   vngf vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMO3b xo3   vngf vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMO3c xo3   vngf vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMO3d xo3   vngf vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMC3  iout3 g3   xo3 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMO4a xo4   vngf vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMO4b xo4   vngf vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMO4c xo4   vngf vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMO4d xo4   vngf vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMC4  iout4 g4   xo4 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ---- sense legs for the ready comparator: 1 unit each (0.25 x an output), cascode at that density ----
XMS1  xs1   vngf vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMS1C isense1 icas xs1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMS2  xs2   vngf vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMS2C isense2 icas xs2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=6.58 ps=6.58
* ---- output cascode gates, each behind its own resistor from the shared line: a
* consumer that kicks its pin moves its own cascode's gate, and the kick reaches icas,
* and another output's gate, only through these: 100.5 kOhm at tt (l = 100) on a
* cascode gate of 10 um^2, ~8 ns by hand, against 5 ns clock periods; they carry no
* DC current, so icas still sets every cascode gate ----
XRG1  icas  g1  vss sky130_fd_pr__res_high_po_0p35 l=100
XRG2  icas  g2  vss sky130_fd_pr__res_high_po_0p35 l=100
XRG3  icas  g3  vss sky130_fd_pr__res_high_po_0p35 l=100
XRG4  icas  g4  vss sky130_fd_pr__res_high_po_0p35 l=100
* ---- cascode bias: icas is the cascode gate line, 2 uA from the core into a weak diode ----
XMB   icas  icas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ^ W/L 1/12, sized to hold the output units' drains near 0.3 V; one diode, since a self-cascode
*   stack here left every dc sweep point to gmin stepping (design notes, note 7)
* ---- layout dummies at the row ends of the matched array, every terminal on vss ----
XMD1  vss   vss  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMD2  vss   vss  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMD3  vss   vss  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMD4  vss   vss  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
.ends tahgm_mirror
