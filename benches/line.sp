* tahgm bench line: output current over a 1.62 to 1.98 V supply sweep
* A transient staircase, not a .dc sweep: the circuit's DC solution needs
* ngspice's transient fallback at most sweep points (design notes, note 7).
* From 13 us the supply steps from 1.62 V by 40 mV to 1.98 V, 2 us a level;
* each output is sampled 10 ns before each level ends.
.param vdd=1.8
.include ../ip/tahgm.spice

vsup vs 0 dc {vdd} pwl(0 0 1u {vdd} 13u {vdd} 13.02u 1.62 15u 1.62 15.02u 1.66 17u 1.66 17.02u 1.7 19u 1.7
+ 19.02u 1.74 21u 1.74 21.02u 1.78 23u 1.78 23.02u 1.82 25u 1.82 25.02u 1.86 27u 1.86
+ 27.02u 1.9 29u 1.9 29.02u 1.94 31u 1.94 31.02u 1.98 33u 1.98)
rsup vs vdd 1
vpd pdin 0 dc 0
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
.tran 5n 33u uic
.save i(v1) i(v2) i(v3) i(v4)

.control
set num_threads=1
run
* 5 ns steps: level j (0 at 1.62 V ... 9 at 1.98 V) ends at 15 us + j*2 us,
* so it is sampled at index 2998 + 400*j
linearize i(v1) i(v2) i(v3) i(v4)
let worst = 0
let low = 0
foreach k 1 2 3 4
  let ik = -i(v$k)
  let s = vector(10)
  let j = 0
  while j < 10
    let s[j] = ik[2998 + 400*j]
    let j = j + 1
  end
  if vecmin(s) < 2e-6
    let low = 1
  end
  let pk = 100*(vecmax(s) - vecmin(s))/mean(s)
  if pk > worst
    let worst = pk
  end
end
if low > 0
  echo "line_pct = 999"
else
  echo "line_pct = $&worst"
end
.endc
.end
