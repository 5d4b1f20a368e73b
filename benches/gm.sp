* tahgm bench gm: replica gm times R, the four output currents, and the pair 2:3
* The replica is the consumer's device, its source on iout1 (held at AC ground
* by a bench capacitor), its gate and drain at bench sources; gm = i_d/v_g at
* 10 kHz. R is a bench copy of the core resistor at the same corner.
* tools/gmr.py computes the figures from gm_op.dat and gm_ac.dat.
.param vdd=1.8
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

* replica: 5 units of M1's unit (M1 has 4), each its own instance. The 5 : 4
* ratio centres gm*R at 1.0 at tt against the body effect of M2 (tahgm:
* architecture, Design equations).
xrep1 rd rg iout1 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrep2 rd rg iout1 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrep3 rd rg iout1 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrep4 rd rg iout1 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrep5 rd rg iout1 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
vrd rd 0 dc 1.8
vrg rg 0 dc 1.8 ac 1
crs iout1 0 1u
* a guess for the replica's source, which only the capacitor holds: a transient
* operating point could not charge 1 uF to it
.nodeset v(iout1)=1.0
v2 iout2 0 dc 1.0
v3 iout3 0 dc 1.0
v4 iout4 0 dc 1.0
cw1 iout1 0 0.5p
cw2 iout2 0 0.5p
cw3 iout3 0 0.5p
cw4 iout4 0 0.5p

* the core resistor's four segments, read at 70 mV (about its I*R in the core)
xrc1 ra rc1 0 sky130_fd_pr__res_high_po_2p85 l=13.92
xrc2 rc1 rc2 0 sky130_fd_pr__res_high_po_2p85 l=13.92
xrc3 rc2 rc3 0 sky130_fd_pr__res_high_po_2p85 l=13.92
xrc4 rc3 0 0 sky130_fd_pr__res_high_po_2p85 l=13.92
vr ra 0 dc 0.07

.include running_state.inc
.control
set num_threads=1
* fewer, larger gmin steps and a 30 us transient operating point as the last
* resort: the default stepping failed at ss, -40 C, on the schematic and its
* fallback rested away from the running point (design notes, note 38)
optran 1 1 1 10n 30u 0
op
let rv = v(ra)
let ri = -i(vr)
let i1 = -i(vrd)
let i2 = -i(v2)
let i3 = -i(v3)
let i4 = -i(v4)
set wr_singlescale
set wr_vecnames
wrdata gm_op.dat rv ri i1 i2 i3 i4
ac lin 1 10k 10k
let idr = real(i(vrd))
let idi = imag(i(vrd))
let vgr = real(v(rg))
let vgi = imag(v(rg))
wrdata gm_ac.dat idr idi vgr vgi
.endc
.end
