* tahgm bench code_midrail: each code pin of output 4 in turn held at vdd/2 through 100 kOhm
* Outputs 1 to 3 at code 4, output 4 at code 4 but for the pin under test. One
* operating point with every pin at its level, then one a pin at mid-rail;
* others_pct is the largest change of outputs 1 to 3 over the three, in % of
* their currents with every pin at its level (design review R32).
.param vdd=1.8
.include ../ip/tahgm.spice

vsup vs 0 dc {vdd}
rsup vs vdd 1
vpd pdin 0 dc 0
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

* outputs 1 to 3 at code 4 (100), each bit on the IP's vdd or on ground through 1 kOhm
r1_0 c1_0 0 1k
r1_1 c1_1 0 1k
r1_2 c1_2 vdd 1k
r2_0 c2_0 0 1k
r2_1 c2_1 0 1k
r2_2 c2_2 vdd 1k
r3_0 c3_0 0 1k
r3_1 c3_1 0 1k
r3_2 c3_2 vdd 1k
* output 4: each pin to vdd (rh), to ground (rl) and to the mid-rail source (rm);
* the two of 1 TOhm are open
vmid mid 0 dc {vdd/2}
rh4_0 c4_0 vdd 1T
rl4_0 c4_0 0 1k
rm4_0 c4_0 mid 1T
rh4_1 c4_1 vdd 1T
rl4_1 c4_1 0 1k
rm4_1 c4_1 mid 1T
rh4_2 c4_2 vdd 1k
rl4_2 c4_2 0 1T
rm4_2 c4_2 mid 1T

.include running_state.inc
.control
set num_threads=1
optran 1 1 1 10n 30u 0
op
let a1 = -i(v1)
let a2 = -i(v2)
let a3 = -i(v3)
set a1 = "$&a1"
set a2 = "$&a2"
set a3 = "$&a3"
* vectors belong to the operating point's plot, so what the loop keeps are variables
let amin = min(-i(v1), min(-i(v2), -i(v3)))
set amin = "$&amin"
set worst = 0
foreach j 0 1 2
  alter rh4_$j = 1T
  alter rl4_$j = 1T
  alter rm4_$j = 100k
  op
  let d1 = abs(-i(v1) - $a1)/$a1
  let d2 = abs(-i(v2) - $a2)/$a2
  let d3 = abs(-i(v3) - $a3)/$a3
  let d = max(d1, max(d2, d3))
  if d > $worst
    set worst = "$&d"
  end
  let i4 = -i(v4)*1e6
  let vp = v(c4_$j)
  echo "code_midrail: pin c4_$j at $&vp V, output 4 sinks $&i4 uA"
  alter rm4_$j = 1T
  if $j = 2
    alter rh4_$j = 1k
  else
    alter rl4_$j = 1k
  end
end
if $amin < 2e-6
  echo "others_pct = 999"
else
  let pct = 100*$worst
  echo "others_pct = $&pct"
end
.endc
.end
