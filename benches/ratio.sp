* tahgm bench ratio: each output through codes 0 to 7, and a release from a long power-down
* Every output at the same code, 0 to 7 in turn, one operating point a code
* (alterparam, then reset): ratio_code0 .. ratio_code7. Then, from the DC point
* with pd high (a long power-down, no .ic), pd falls at 1 us with outputs 1 to 4
* at codes 1, 2, 4 and 7, so that each group's switch turns on from the pd state
* (design review R31); the currents averaged over 9.5-10 us: ratio_rel.dat.
* tools/ratio.py prints ratio_err_pct and code0_na.
.param vdd=1.8
.include ../ip/tahgm.spice

vsup vs 0 dc {vdd}
rsup vs vdd 1
* pd source: dc 0 for the operating points; the release run starts with pd high
vpd pdin 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rpd pdin pd 1k
xdut vdd 0 pd iout1 iout2 iout3 iout4 ready
+ c1_0 c1_1 c1_2 c2_0 c2_1 c2_2 c3_0 c3_1 c3_2 c4_0 c4_1 c4_2 tahgm
.include codes.inc
xinvn rdyb ready 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xinvp rdyb ready vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
v1 iout1 0 dc 1.0
v2 iout2 0 dc 1.0
v3 iout3 0 dc 1.0
v4 iout4 0 dc 1.0
cw1 iout1 0 0.5p
cw2 iout2 0 0.5p
cw3 iout3 0 0.5p
cw4 iout4 0 0.5p

.option method=gear
.tran 5n 10u
.save i(v1) i(v2) i(v3) i(v4)

.include running_state.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the solver's last resort, a 30 us transient operating point, with pd low in
* the pd source's waveform (design notes, note 38)
optran 1 1 1 10n 30u 0
foreach c 0 1 2 3 4 5 6 7
  alterparam code1 = $c
  alterparam code2 = $c
  alterparam code3 = $c
  alterparam code4 = $c
  reset
  alter @vpd[pwl] = [ 0 0 1 0 ]
  op
  let code = $c
  let i1 = -i(v1)
  let i2 = -i(v2)
  let i3 = -i(v3)
  let i4 = -i(v4)
  wrdata ratio_code$c code i1 i2 i3 i4
end
alterparam code1 = 1
alterparam code2 = 2
alterparam code3 = 4
alterparam code4 = 7
reset
* the release run starts in power-down (reset restored the pd waveform): the pd
* source's DC value becomes the supply's
let vddv = @vsup[dc]
alter @vpd[dc] = vddv
run
linearize i(v1) i(v2) i(v3) i(v4)
let n = length(time)
let lo = n - 101
let hi = n - 1
let m1 = -mean(i(v1)[lo,hi])
let m2 = -mean(i(v2)[lo,hi])
let m3 = -mean(i(v3)[lo,hi])
let m4 = -mean(i(v4)[lo,hi])
set m1 = "$&m1"
set m2 = "$&m2"
set m3 = "$&m3"
set m4 = "$&m4"
* one row, in a plot of its own (in the transient's plot wrdata writes a row a time step)
setplot new
let point = 1
let c1 = 1
let c2 = 2
let c3 = 4
let c4 = 7
let i1 = $m1
let i2 = $m2
let i3 = $m3
let i4 = $m4
wrdata ratio_rel.dat c1 c2 c3 c4 i1 i2 i3 i4
.endc
.end
