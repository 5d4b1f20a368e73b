* tahgm bench psrr: supply rejection at one frequency, freq (1 MHz unless set)
* dV is taken at the supply pin, behind the source's 1 ohm; dI of output 2. The
* code pins sit on the IP's own vdd (codes.inc), so they move with the supply.
* `--at freq=10meg` reads 10 MHz; freq reaches .control as a source's value.
.param vdd=1.8
.param freq=1meg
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

vfreq fq 0 dc {freq}
rfreq fq 0 1k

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
  let fv = v(fq)
  set fq = "$&fv"
  ac lin 1 $fq $fq
  let rel = (abs(v(vdd))/$v0v)/(abs(i(v2))/$i0v)
  let db = 20*log10(rel)
  echo "psrr_db = $&db"
end
.endc
.end
