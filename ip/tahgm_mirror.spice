* tahgm_mirror: cascoded NMOS output mirror with a 3-bit ratio code on each output, one matched array
.subckt tahgm_mirror vdd vss iref icas vngf iout1 iout2 iout3 iout4 isense1 isense2 c1_0 c1_1 c1_2 c2_0 c2_1 c2_2 c3_0 c3_1 c3_2 c4_0 c4_1 c4_2
* every current-setting device is one unit, W=2.5 L=6 (15 um^2, 2.5 uA at tt), its own
* instance, so each draws its own mismatch and every ratio is a unit count at every corner.
* Each leg is unit(s) -> series switch -> cascode: the switch, an NMOS at the leg's unit
* density (W=2.5 L=0.15 a unit), sits at ~0.3 V where a gate at vdd turns it hard on at every
* corner; L=0.15 for the least gate-to-channel capacitance, which couples the gate's level
* into the leg (design notes, note 49); the cascode, W=2.5 L=1 a unit, holds the units'
* drains as before (Vdsat ~0.1 V)
* ---- reference: 4 units on iref (the filter's input), an always-on switch, the cascode ----
XMR1  xr    iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMR2  xr    iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMR3  xr    iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMR4  xr    iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XSWR  yr    vsw  xr  vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ^ always on (gate on vsw): the outputs' switches drop the same few mV, so the ratio does not move
XMRC  iref  icas yr  vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ---- output 1: 7 units on its own gate line vg1, in groups of 1, 2 and 4 (bits 0, 1, 2),
* each group switched by its bit and cascoded on g1 whatever the code ----
XMO1a x1_0  vg1  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XSW1_0 y1_0  s1_0 x1_0 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMC1_0 iout1 g1   y1_0 vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMO1b x1_1  vg1  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMO1c x1_1  vg1  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XSW1_1 y1_1  s1_1 x1_1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMC1_1 iout1 g1   y1_1 vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMO1d x1_2  vg1  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMO1e x1_2  vg1  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMO1f x1_2  vg1  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMO1g x1_2  vg1  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XSW1_2 y1_2  s1_2 x1_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC1_2 iout1 g1   y1_2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ---- output 2: as output 1 ----
XMO2a x2_0  vg2  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XSW2_0 y2_0  s2_0 x2_0 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMC2_0 iout2 g2   y2_0 vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMO2b x2_1  vg2  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMO2c x2_1  vg2  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XSW2_1 y2_1  s2_1 x2_1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMC2_1 iout2 g2   y2_1 vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMO2d x2_2  vg2  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMO2e x2_2  vg2  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMO2f x2_2  vg2  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMO2g x2_2  vg2  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XSW2_2 y2_2  s2_2 x2_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC2_2 iout2 g2   y2_2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ---- output 3: as output 1 ----
XMO3a x3_0  vg3  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XSW3_0 y3_0  s3_0 x3_0 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMC3_0 iout3 g3   y3_0 vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMO3b x3_1  vg3  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMO3c x3_1  vg3  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XSW3_1 y3_1  s3_1 x3_1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMC3_1 iout3 g3   y3_1 vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMO3d x3_2  vg3  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMO3e x3_2  vg3  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMO3f x3_2  vg3  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMO3g x3_2  vg3  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XSW3_2 y3_2  s3_2 x3_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC3_2 iout3 g3   y3_2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ---- output 4: as output 1 ----
XMO4a x4_0  vg4  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XSW4_0 y4_0  s4_0 x4_0 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMC4_0 iout4 g4   y4_0 vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMO4b x4_1  vg4  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMO4c x4_1  vg4  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XSW4_1 y4_1  s4_1 x4_1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMC4_1 iout4 g4   y4_1 vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMO4d x4_2  vg4  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMO4e x4_2  vg4  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMO4f x4_2  vg4  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMO4g x4_2  vg4  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XSW4_2 y4_2  s4_2 x4_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC4_2 iout4 g4   y4_2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ---- sense legs for the ready comparator: 1 unit each (0.25 x a code-4 output) on vngf,
* always-on switch and cascode at that density ----
XMS1   xs1   vngf vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XSWS1 ys1   vsw  xs1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMS1C isense1 icas ys1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMS2   xs2   vngf vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XSWS2 ys2   vsw  xs2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMS2C isense2 icas ys2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* ---- each output's gate line behind its own 50 kOhm (res_high_po_0p35 l=50) from vngf:
* with the line's 7 unit gates (~0.7 pF), ~35 ns, a tenth of the filter's tau, so the
* supply's coupling into the shared vngf above 10 MHz is filtered per output; no DC ----
XRN1  vngf  vg1  vss sky130_fd_pr__res_high_po_0p35 l=50
XRN2  vngf  vg2  vss sky130_fd_pr__res_high_po_0p35 l=50
XRN3  vngf  vg3  vss sky130_fd_pr__res_high_po_0p35 l=50
XRN4  vngf  vg4  vss sky130_fd_pr__res_high_po_0p35 l=50
* ---- output cascode gates, each behind its own resistor from the shared line icas: a
* consumer that kicks its pin moves its own cascode's gate, and the kick reaches icas,
* and another output's gate, only through these: 100.5 kOhm at tt (l = 100); they carry no
* DC current, so icas still sets every cascode gate ----
XRG1  icas  g1  vss sky130_fd_pr__res_high_po_0p35 l=100
XRG2  icas  g2  vss sky130_fd_pr__res_high_po_0p35 l=100
XRG3  icas  g3  vss sky130_fd_pr__res_high_po_0p35 l=100
XRG4  icas  g4  vss sky130_fd_pr__res_high_po_0p35 l=100
* ---- decoupling: each gk and icas to vss by an NMOS capacitor (gate on the line, the rest
* on vss; the line sits near 1 V, in inversion), W=10 L=12, 0.91 pF at tt: above 10 MHz the
* supply reaches the cascode gates through icas's PMOS source and the routes; the start-up's
* hold pre-charges icas, and through the 100 kOhm every gk, while en = 1 ----
XCG1  vss   g1   vss vss sky130_fd_pr__nfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCG2  vss   g2   vss vss sky130_fd_pr__nfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCG3  vss   g3   vss vss sky130_fd_pr__nfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCG4  vss   g4   vss vss sky130_fd_pr__nfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCCS  vss   icas vss vss sky130_fd_pr__nfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ---- cascode bias: icas is the cascode gate line, 2 uA from the core into a weak diode ----
XMB   icas  icas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ W/L 1/12, sized to hold the units' drains near 0.3 V; one diode, since a self-cascode
*   stack here left every dc sweep point to gmin stepping (design notes, note 7)
* ---- the switches' high level vsw: vdd through 100 kOhm, 1.8 pF to vss (two NMOS capacitors,
* ~180 ns). An on switch's gate couples W*L*Cox (12 fF for the group of 4) into its leg,
* whose cascode passes it to the output: with the gates on vdd, 11 dB of supply rejection
* at 10 MHz (schematic, ff_cold; design notes, note 49). No DC current flows in vsw ----
XRSW  vdd   vsw  vss sky130_fd_pr__res_high_po_0p35 l=100
XCSW1 vss   vsw  vss vss sky130_fd_pr__nfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCSW2 vss   vsw  vss vss sky130_fd_pr__nfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ---- code inputs: each pin drives its switch through two inverters (the first on vdd, the
* second on vsw), so a pin between the rails still gives a rail-level gate, and a weak pull-down (gate on icas,
* W=0.5 L=20, ~0.5 uA at tt, several uA while the start-up holds icas at vdd) reads a floating pin as 0 ----
XPD1_0 c1_0  icas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP1_0a c1_0b  c1_0  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN1_0a c1_0b  c1_0  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP1_0b s1_0  c1_0b vsw vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN1_0b s1_0  c1_0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD1_1 c1_1  icas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP1_1a c1_1b  c1_1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN1_1a c1_1b  c1_1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP1_1b s1_1  c1_1b vsw vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN1_1b s1_1  c1_1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD1_2 c1_2  icas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP1_2a c1_2b  c1_2  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN1_2a c1_2b  c1_2  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP1_2b s1_2  c1_2b vsw vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN1_2b s1_2  c1_2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD2_0 c2_0  icas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP2_0a c2_0b  c2_0  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN2_0a c2_0b  c2_0  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP2_0b s2_0  c2_0b vsw vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN2_0b s2_0  c2_0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD2_1 c2_1  icas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP2_1a c2_1b  c2_1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN2_1a c2_1b  c2_1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP2_1b s2_1  c2_1b vsw vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN2_1b s2_1  c2_1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD2_2 c2_2  icas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP2_2a c2_2b  c2_2  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN2_2a c2_2b  c2_2  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP2_2b s2_2  c2_2b vsw vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN2_2b s2_2  c2_2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD3_0 c3_0  icas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP3_0a c3_0b  c3_0  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN3_0a c3_0b  c3_0  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP3_0b s3_0  c3_0b vsw vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN3_0b s3_0  c3_0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD3_1 c3_1  icas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP3_1a c3_1b  c3_1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN3_1a c3_1b  c3_1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP3_1b s3_1  c3_1b vsw vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN3_1b s3_1  c3_1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD3_2 c3_2  icas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP3_2a c3_2b  c3_2  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN3_2a c3_2b  c3_2  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP3_2b s3_2  c3_2b vsw vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN3_2b s3_2  c3_2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD4_0 c4_0  icas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP4_0a c4_0b  c4_0  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN4_0a c4_0b  c4_0  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP4_0b s4_0  c4_0b vsw vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN4_0b s4_0  c4_0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD4_1 c4_1  icas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP4_1a c4_1b  c4_1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN4_1a c4_1b  c4_1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP4_1b s4_1  c4_1b vsw vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN4_1b s4_1  c4_1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD4_2 c4_2  icas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP4_2a c4_2b  c4_2  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN4_2a c4_2b  c4_2  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP4_2b s4_2  c4_2b vsw vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN4_2b s4_2  c4_2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- layout dummies at the row ends of the matched array, every terminal on vss ----
XMD1  vss   vss  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMD2  vss   vss  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMD3  vss   vss  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
XMD4  vss   vss  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=6.58 ps=6.58
.ends tahgm_mirror
