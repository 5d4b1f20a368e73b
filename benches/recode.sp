* tahgm bench recode: codes changed while pd is high, then released; and a change while running
* Run 1, from the DC point at code 4 on every output: pd rises at 1 us; at
* 1.4 us output 1 goes from code 4 to 7 and output 2 from 4 to 3 (each pin
* through 1 kOhm, 1 ns edges); pd falls at 2 us. recode.dat and recode_op.dat
* (the operating point at the new codes) are timed by tools/startup_timing.py
* recode; hold_pct is the larger change of outputs 3 and 4, whose codes stay
* at 4, over the last 0.5 us against the operating point at the old codes.
* Run 2, outside the specification (design review R25): from the DC point at
* codes 7, 3, 4, 4, output 1 goes from 7 to 3 at 1 us while running; run_pp_pct
* is the largest excursion of outputs 2 to 4 from their currents before it, in
* %, and run_settle_us the time until all are back within 0.1 %.
.param vdd=1.8
.include ../ip/tahgm.spice

vsup vs 0 dc {vdd}
rsup vs vdd 1
vpd pdin 0 dc 0 pwl(0 0 1u 0 1.001u {vdd} 2u {vdd} 2.001u 0)
rpd pdin pd 1k
xdut vdd 0 pd iout1 iout2 iout3 iout4 ready
+ c1_0 c1_1 c1_2 c2_0 c2_1 c2_2 c3_0 c3_1 c3_2 c4_0 c4_1 c4_2 tahgm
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

* outputs 3 and 4 at code 4 throughout
r3_0 c3_0 0 1k
r3_1 c3_1 0 1k
r3_2 c3_2 vdd 1k
r4_0 c4_0 0 1k
r4_1 c4_1 0 1k
r4_2 c4_2 vdd 1k
* outputs 1 and 2: each bit from its own source through 1 kOhm; run 1's
* waveforms (the operating points set the DC values, run 2 the waveforms again)
.param t1=1.4u t2=1.401u
vb1_0 b1_0 0 dc 0 pwl(0 0 {t1} 0 {t2} {vdd})
vb1_1 b1_1 0 dc 0 pwl(0 0 {t1} 0 {t2} {vdd})
vb1_2 b1_2 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vb2_0 b2_0 0 dc 0 pwl(0 0 {t1} 0 {t2} {vdd})
vb2_1 b2_1 0 dc 0 pwl(0 0 {t1} 0 {t2} {vdd})
vb2_2 b2_2 0 dc {vdd} pwl(0 {vdd} {t1} {vdd} {t2} 0)
r1_0 b1_0 c1_0 1k
r1_1 b1_1 c1_1 1k
r1_2 b1_2 c1_2 1k
r2_0 b2_0 c2_0 1k
r2_1 b2_1 c2_1 1k
r2_2 b2_2 c2_2 1k

.option method=gear
.tran 5n 12u
.save v(vdd) v(pdin) v(ready) i(v1) i(v2) i(v3) i(v4)

.include running_state.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
optran 1 1 1 10n 30u 0
* the operating point at the old codes (4 everywhere): the DC values above
op
let o3 = -i(v3)
let o4 = -i(v4)
set o3 = "$&o3"
set o4 = "$&o4"
* the operating point at the new codes (7, 3, 4, 4)
let vddv = @vsup[dc]
set vddv = "$&vddv"
alter vb1_0 dc = $vddv
alter vb1_1 dc = $vddv
alter vb2_0 dc = $vddv
alter vb2_1 dc = $vddv
alter vb2_2 dc = 0
op
let i1 = -i(v1)
let i2 = -i(v2)
let i3 = -i(v3)
let i4 = -i(v4)
wrdata recode_op.dat i1 i2 i3 i4
* run 1 from the DC point at the old codes
alter vb1_0 dc = 0
alter vb1_1 dc = 0
alter vb2_0 dc = 0
alter vb2_1 dc = 0
alter vb2_2 dc = $vddv
run
let vdd = v(vdd)
let vpd = v(pdin)
let i1 = -i(v1)
let i2 = -i(v2)
let i3 = -i(v3)
let i4 = -i(v4)
let ready = v(ready)
wrdata recode.dat vdd vpd i1 i2 i3 i4 ready
linearize i(v3) i(v4)
let n = length(time)
let m3 = -mean(i(v3)[n-101,n-1])
let m4 = -mean(i(v4)[n-101,n-1])
let h = 100*max(abs(m3 - $o3)/$o3, abs(m4 - $o4)/$o4)
echo "hold_pct = $&h"
* run 2: from the DC point at 7, 3, 4, 4, output 1 to code 3 at 1 us, pd low throughout
reset
alter @vpd[pwl] = [ 0 0 1 0 ]
alter @vb1_0[pwl] = [ 0 $vddv 1 $vddv ]
alter @vb1_1[pwl] = [ 0 $vddv 1 $vddv ]
alter @vb1_2[pwl] = [ 0 $vddv 1e-6 $vddv 1.001e-6 0 ]
alter @vb2_0[pwl] = [ 0 $vddv 1 $vddv ]
alter @vb2_1[pwl] = [ 0 $vddv 1 $vddv ]
alter @vb2_2[pwl] = [ 0 0 1 0 ]
alter vb1_0 dc = $vddv
alter vb1_1 dc = $vddv
alter vb2_0 dc = $vddv
alter vb2_1 dc = $vddv
alter vb2_2 dc = 0
tran 1n 4u
linearize i(v2) i(v3) i(v4)
* before: the mean over 0.5-1 us; after: every sample from 1 us on
let k0 = 500
let k1 = 1000
let n = length(time)
let pp = 0
let tset = 0
foreach k 2 3 4
  let ik = -i(v$k)
  let ib = mean(ik[k0,k1])
  let dev = abs(ik - ib)/ib
  let pk = vecmax(dev[k1,n-1])
  if pk > pp
    let pp = pk
  end
  let late = 0
  let j = k1
  while j < n
    if dev[j] > 1e-3
      let late = j
    end
    let j = j + 1
  end
  if late > tset
    let tset = late
  end
end
let ppp = 100*pp
let tsu = (time[tset] - time[k1])*1e6
echo "run_pp_pct = $&ppp"
echo "run_settle_us = $&tsu"
.endc
.end
