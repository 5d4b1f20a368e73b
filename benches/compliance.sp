* tahgm bench compliance: each output stepped from 0.45 to 1.62 V, the others at 1.0 V
* A transient staircase, not a .dc sweep: the circuit's DC solution needs
* ngspice's transient fallback at most sweep points (design notes, note 7).
* From 15 us each output in turn (8 us windows) steps through 0.45, 0.50, ...
* 1.60 and 1.62 V, 0.3 us a level, sampled 10 ns before each level ends;
* I(1.0 V) is the 1.00 V level of the same staircase.
.param vdd=1.8
.include ../ip/tahgm.spice

vsup vs 0 dc {vdd} pwl(0 0 1u {vdd})
rsup vs vdd 1
vpd pdin 0 dc 0
rpd pdin pd 1k
xdut vdd 0 pd iout1 iout2 iout3 iout4 ready
+ c1_0 c1_1 c1_2 c2_0 c2_1 c2_2 c3_0 c3_1 c3_2 c4_0 c4_1 c4_2 tahgm
.include codes.inc
xinvn rdyb ready 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xinvp rdyb ready vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
v1 iout1 0 dc 1.0 pwl(0 1 15u 1 15.01u 0.45 15.3u 0.45 15.31u 0.5 15.6u 0.5 15.61u 0.55
+ 15.9u 0.55 15.91u 0.6 16.2u 0.6 16.21u 0.65 16.5u 0.65 16.51u 0.7 16.8u 0.7 16.81u 0.75
+ 17.1u 0.75 17.11u 0.8 17.4u 0.8 17.41u 0.85 17.7u 0.85 17.71u 0.9 18u 0.9 18.01u 0.95
+ 18.3u 0.95 18.31u 1 18.6u 1 18.61u 1.05 18.9u 1.05 18.91u 1.1 19.2u 1.1 19.21u 1.15
+ 19.5u 1.15 19.51u 1.2 19.8u 1.2 19.81u 1.25 20.1u 1.25 20.11u 1.3 20.4u 1.3 20.41u 1.35
+ 20.7u 1.35 20.71u 1.4 21u 1.4 21.01u 1.45 21.3u 1.45 21.31u 1.5 21.6u 1.5 21.61u 1.55
+ 21.9u 1.55 21.91u 1.6 22.2u 1.6 22.21u 1.62 22.5u 1.62 22.51u 1)
v2 iout2 0 dc 1.0 pwl(0 1 23u 1 23.01u 0.45 23.3u 0.45 23.31u 0.5 23.6u 0.5 23.61u 0.55
+ 23.9u 0.55 23.91u 0.6 24.2u 0.6 24.21u 0.65 24.5u 0.65 24.51u 0.7 24.8u 0.7 24.81u 0.75
+ 25.1u 0.75 25.11u 0.8 25.4u 0.8 25.41u 0.85 25.7u 0.85 25.71u 0.9 26u 0.9 26.01u 0.95
+ 26.3u 0.95 26.31u 1 26.6u 1 26.61u 1.05 26.9u 1.05 26.91u 1.1 27.2u 1.1 27.21u 1.15
+ 27.5u 1.15 27.51u 1.2 27.8u 1.2 27.81u 1.25 28.1u 1.25 28.11u 1.3 28.4u 1.3 28.41u 1.35
+ 28.7u 1.35 28.71u 1.4 29u 1.4 29.01u 1.45 29.3u 1.45 29.31u 1.5 29.6u 1.5 29.61u 1.55
+ 29.9u 1.55 29.91u 1.6 30.2u 1.6 30.21u 1.62 30.5u 1.62 30.51u 1)
v3 iout3 0 dc 1.0 pwl(0 1 31u 1 31.01u 0.45 31.3u 0.45 31.31u 0.5 31.6u 0.5 31.61u 0.55
+ 31.9u 0.55 31.91u 0.6 32.2u 0.6 32.21u 0.65 32.5u 0.65 32.51u 0.7 32.8u 0.7 32.81u 0.75
+ 33.1u 0.75 33.11u 0.8 33.4u 0.8 33.41u 0.85 33.7u 0.85 33.71u 0.9 34u 0.9 34.01u 0.95
+ 34.3u 0.95 34.31u 1 34.6u 1 34.61u 1.05 34.9u 1.05 34.91u 1.1 35.2u 1.1 35.21u 1.15
+ 35.5u 1.15 35.51u 1.2 35.8u 1.2 35.81u 1.25 36.1u 1.25 36.11u 1.3 36.4u 1.3 36.41u 1.35
+ 36.7u 1.35 36.71u 1.4 37u 1.4 37.01u 1.45 37.3u 1.45 37.31u 1.5 37.6u 1.5 37.61u 1.55
+ 37.9u 1.55 37.91u 1.6 38.2u 1.6 38.21u 1.62 38.5u 1.62 38.51u 1)
v4 iout4 0 dc 1.0 pwl(0 1 39u 1 39.01u 0.45 39.3u 0.45 39.31u 0.5 39.6u 0.5 39.61u 0.55
+ 39.9u 0.55 39.91u 0.6 40.2u 0.6 40.21u 0.65 40.5u 0.65 40.51u 0.7 40.8u 0.7 40.81u 0.75
+ 41.1u 0.75 41.11u 0.8 41.4u 0.8 41.41u 0.85 41.7u 0.85 41.71u 0.9 42u 0.9 42.01u 0.95
+ 42.3u 0.95 42.31u 1 42.6u 1 42.61u 1.05 42.9u 1.05 42.91u 1.1 43.2u 1.1 43.21u 1.15
+ 43.5u 1.15 43.51u 1.2 43.8u 1.2 43.81u 1.25 44.1u 1.25 44.11u 1.3 44.4u 1.3 44.41u 1.35
+ 44.7u 1.35 44.71u 1.4 45u 1.4 45.01u 1.45 45.3u 1.45 45.31u 1.5 45.6u 1.5 45.61u 1.55
+ 45.9u 1.55 45.91u 1.6 46.2u 1.6 46.21u 1.62 46.5u 1.62 46.51u 1)
cw1 iout1 0 0.5p
cw2 iout2 0 0.5p
cw3 iout3 0 0.5p
cw4 iout4 0 0.5p

.option method=gear
.tran 5n 47u uic
.save i(v1) i(v2) i(v3) i(v4)

.control
set num_threads=1
run
* 5 ns steps: sample n of a level ends at index t/5ns; output k, level m
* (m = 0 at 0.45 V, m = 11 at 1.00 V, m = 24 at 1.62 V) is sampled at index
* 3000 + 1600*(k-1) + 60*m + 58
linearize i(v1) i(v2) i(v3) i(v4)
let kk = 0
foreach k 1 2 3 4
  let ik = -i(v$k)
  let base = 3000 + 1600*kk + 58
  let iref = ik[base + 60*11]
  let dev = 0
  let m = 0
  while m < 25
    let d = abs(ik[base + 60*m] - iref)
    if d > dev
      let dev = d
    end
    let m = m + 1
  end
  if iref < 2e-6
    echo "dev_pct = 999"
  else
    let pct = 100*dev/iref
    echo "dev_pct = $&pct"
  end
  let kk = kk + 1
end
.endc
.end
