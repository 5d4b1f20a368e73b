* tahgm bench psrr: supply rejection at 1 MHz
* dV is taken at the supply pin, behind the source's 1 ohm; dI of output 2.
.param vdd=1.8
.include ../ip/tahgm.spice

vsup vs 0 dc {vdd} ac 1
rsup vs vdd 1
vpd pdin 0 dc 0
rpd pdin pd 1k
xdut vdd 0 pd iout1 iout2 iout3 iout4 ready tahgm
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

.include running_state.inc
.control
set num_threads=1
op
let i0 = -i(v2)
let v0 = v(vdd)
if i0 < 2e-6
  echo "psrr_db = -999"
else
  * the DC values are kept as variables: the .ac makes a new plot
  set i0v = "$&i0"
  set v0v = "$&v0"
  ac lin 1 1meg 1meg
  let rel = (abs(v(vdd))/$v0v)/(abs(i(v2))/$i0v)
  let db = 20*log10(rel)
  echo "psrr_db = $&db"
end
.endc
.end
