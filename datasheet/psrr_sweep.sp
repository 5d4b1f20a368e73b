* tahgm datasheet bench psrr_sweep: supply rejection of output 2, 1 kHz to 100 MHz
.param vdd=1.8
.include ../ip/tahgm.spice

* the psrr bench's circuit: dV at the supply pin, behind the source's 1 ohm;
* the code pins on the IP's own vdd (codes.inc), so they move with the supply
vsup vs 0 dc {vdd} ac 1
rsup vs vdd 1
vpd pdin 0 dc 0
rpd pdin pd 1k
xdut vdd 0 pd iout1 iout2 iout3 iout4 ready
+ c1_0 c1_1 c1_2 c2_0 c2_1 c2_2 c3_0 c3_1 c3_2 c4_0 c4_1 c4_2 tahgm
.include ../benches/codes.inc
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

.include ../benches/running_state.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let i0 = -i(v2)
let v0 = v(vdd)
if i0 < 2e-6
  echo "psrr_sweep: output 2 sinks $&i0 A, the zero-current state; no sweep written"
else
  * the DC values are kept as variables: the .ac makes a new plot
  set i0v = "$&i0"
  set v0v = "$&v0"
  * 10 points a decade: 1, 10 and 100 MHz are points of the sweep
  ac dec 10 1k 100meg
  let psrr_db = 20*log10((abs(v(vdd))/$v0v)/(abs(i(v2))/$i0v))
  wrdata psrr_sweep.dat psrr_db
  meas ac psrr_1meg_db find psrr_db at=1e6
  meas ac psrr_10meg_db find psrr_db at=1e7
  meas ac psrr_100meg_db find psrr_db at=1e8
end
.endc
.end
