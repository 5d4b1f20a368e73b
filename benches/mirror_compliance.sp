* tahgm bench mirror_compliance: output compliance of the mirror alone
* Bench sources stand in for the core and the filter. Each current source has
* 1 GOhm across it, about a cascoded PMOS leg's output resistance (design
* notes, note 20); vngf is joined to iref through the filter's 33 kOhm, as
* the filter joins them in DC. Each output in turn is swept while the others
* sit at 1.0 V.
.param vdd=1.8

vsup vdd 0 dc {vdd}
iref vdd iref dc 10u
rref vdd iref 1g
icas vdd icas dc 2u
rcas vdd icas 1g
rfil iref vngf 33k
xdut vdd 0 iref icas vngf iout1 iout2 iout3 iout4 isense1 isense2
+ c1_0 c1_1 c1_2 c2_0 c2_1 c2_2 c3_0 c3_1 c3_2 c4_0 c4_1 c4_2 tahgm_mirror
.include codes.inc
vs1 isense1 0 dc 0.9
vs2 isense2 0 dc 0.9
v1 iout1 0 dc 1.0
v2 iout2 0 dc 1.0
v3 iout3 0 dc 1.0
v4 iout4 0 dc 1.0
cw1 iout1 0 0.5p
cw2 iout2 0 0.5p
cw3 iout3 0 0.5p
cw4 iout4 0 0.5p

.control
set num_threads=1
foreach k 1 2 3 4
  dc v$k 0.45 1.62 0.01
  * point 55 of the sweep is 1.00 V
  let ik = -i(v$k)
  let i1 = ik[55]
  let dev = vecmax(abs(ik - i1))
  if i1 < 2e-6
    echo "dev_pct = 999"
  else
    let pct = 100*dev/i1
    echo "dev_pct = $&pct"
  end
end
.endc
.end
