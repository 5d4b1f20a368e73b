* tahgm: constant-gm bias generator, top level (wiring only).
* Ports: vdd vss pd iout1 iout2 iout3 iout4 ready
*   pd     power-down, active high (core off, outputs off, ready low)
*   ioutN  10 uA NMOS sink outputs (cascoded), one consumer each
*   ready  bias-ready, high when the outputs agree with the core current
* The leaf blocks are in their own files (tahgm_core, tahgm_startup,
* tahgm_filter, tahgm_mirror, tahgm_ready); a bench includes those files
* (or the sign-off tool supplies them) and this one.
.subckt tahgm vdd vss pd iout1 iout2 iout3 iout4 ready
* beta-multiplier core: gate lines vpg/vpc/vng/vnc, legs iref (10 uA), icas (2.5 uA)
xcore vdd vss pd pdb vpg vpc vng vnc iref icas tahgm_core
* start-up: its injection drain inj is joined to vpg here (architecture, review R2)
xsu vdd vss pd vpg vpc vng vnc st std tahgm_startup
* gate RC filter from the mirror's reference gate (iref) to the output gate line vngf
xfil vdd vss pd iref vngf std tahgm_filter
* cascoded output mirror: 4 sinks and 2 sense legs for the ready comparator
xmir vss iref icas vngf iout1 iout2 iout3 iout4 isense1 isense2 tahgm_mirror
* bias-ready window comparator
xrdy vdd vss pd std vpg vpc isense1 isense2 ready tahgm_ready
* ---- estimated wire capacitance of the routes between the blocks (estimates,
* not extracted: the blocks are drawn, the routes between them are not) ----
CWPG  vpg  vss 40f
* ^ vpg runs from the core to the start-up and the ready block, ~200 um
CWPC  vpc  vss 40f
* ^ vpc, same route as vpg
CWNG  vng  vss 20f
* ^ vng from the core to the start-up, ~100 um
CWNC  vnc  vss 20f
* ^ vnc, same route as vng
CWSTD std  vss 30f
* ^ std from the start-up to the filter and the ready block, ~150 um
CWG   vngf vss 30f
* ^ vngf from the filter along the mirror's array, ~150 um
CWC   icas vss 30f
* ^ icas from the core to the mirror, ~150 um
.ends tahgm
