* tahgm benches: the ratio code of each output, on the pins c1_0 .. c4_2
* Output k sinks codek x 2.5 uA at tt; code 4 (100) is the specification's 10 uA,
* the default here. Each bit is tied to the IP's own vdd (1) or to ground (0)
* through 1 kOhm, as a logic driver on the same supply would hold it, so in the
* psrr bench the code pins move with the supply; the other way is 1 TOhm. A bench
* that studies the codes sets code1..code4 (--at code1=7, or alterparam and reset).
.param code1=4 code2=4 code3=4 code4=4
.func cbit(c, j) {floor(c/pow(2, j)) - 2*floor(c/pow(2, j + 1))}
rh1_0 c1_0 vdd {1k + (1 - cbit(code1, 0))*1T}
rl1_0 c1_0 0   {1k + cbit(code1, 0)*1T}
rh1_1 c1_1 vdd {1k + (1 - cbit(code1, 1))*1T}
rl1_1 c1_1 0   {1k + cbit(code1, 1)*1T}
rh1_2 c1_2 vdd {1k + (1 - cbit(code1, 2))*1T}
rl1_2 c1_2 0   {1k + cbit(code1, 2)*1T}
rh2_0 c2_0 vdd {1k + (1 - cbit(code2, 0))*1T}
rl2_0 c2_0 0   {1k + cbit(code2, 0)*1T}
rh2_1 c2_1 vdd {1k + (1 - cbit(code2, 1))*1T}
rl2_1 c2_1 0   {1k + cbit(code2, 1)*1T}
rh2_2 c2_2 vdd {1k + (1 - cbit(code2, 2))*1T}
rl2_2 c2_2 0   {1k + cbit(code2, 2)*1T}
rh3_0 c3_0 vdd {1k + (1 - cbit(code3, 0))*1T}
rl3_0 c3_0 0   {1k + cbit(code3, 0)*1T}
rh3_1 c3_1 vdd {1k + (1 - cbit(code3, 1))*1T}
rl3_1 c3_1 0   {1k + cbit(code3, 1)*1T}
rh3_2 c3_2 vdd {1k + (1 - cbit(code3, 2))*1T}
rl3_2 c3_2 0   {1k + cbit(code3, 2)*1T}
rh4_0 c4_0 vdd {1k + (1 - cbit(code4, 0))*1T}
rl4_0 c4_0 0   {1k + cbit(code4, 0)*1T}
rh4_1 c4_1 vdd {1k + (1 - cbit(code4, 1))*1T}
rl4_1 c4_1 0   {1k + cbit(code4, 1)*1T}
rh4_2 c4_2 vdd {1k + (1 - cbit(code4, 2))*1T}
rl4_2 c4_2 0   {1k + cbit(code4, 2)*1T}
