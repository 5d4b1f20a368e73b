* tahgm bench noise: integrated output current noise, 1 kHz to 10 MHz, by .noise
* A CCVS of 1 ohm on each output's ammeter turns its current into a voltage
* for .noise; tools/noise_int.py integrates the four densities. A run at the
* zero-current solution writes nothing, so the post script fails.
.param vdd=1.8
.include ../ip/tahgm.spice

vsup vs 0 dc {vdd} ac 1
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
h1 n1 0 v1 1
h2 n2 0 v2 1
h3 n3 0 v3 1
h4 n4 0 v4 1

.include running_state.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let imin = -i(v1)
foreach k 2 3 4
  if -i(v$k) < imin
    let imin = -i(v$k)
  end
end
if imin < 2e-6
  echo "noise: outputs at the zero-current solution; no noise data written"
else
  foreach k 1 2 3 4
    noise v(n$k) vsup dec 20 1k 10meg
    * .noise leaves the integrated plot current; the spectrum is the one before
    setplot previous
    let onoise = onoise_spectrum
    wrdata noise{$k}.dat onoise
  end
end
.endc
.end
