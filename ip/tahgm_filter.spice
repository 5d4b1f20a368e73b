* tahgm_filter: RC filter of the output gate line, bypassed while std = 1
.subckt tahgm_filter vdd vss pd in out std
* Rf: 2 segments of ~15 kOhm (407 ohm head + 325 ohm/sq x 45 sq), ~30 kOhm in all,
* sized for tau below 0.45 us at res/cap high and 125 C with every output at code 0,
* the code that loads vngf most (design review R26)
XRF1  in   f1  vss sky130_fd_pr__res_high_po_0p69 l=31
XRF2  f1   out vss sky130_fd_pr__res_high_po_0p69 l=31
* Cf: 4 MIM units of 30 x 30 um (the kit generator's largest), 7.2 pF in all
* (2 fF/um^2): sets tau and keeps the kT/C noise on vngf low; top plate on out
XCF1  out  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF2  out  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF3  out  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF4  out  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* ---- bypass transmission gate across Rf, closed while std = 1 ----
XMTN  in   std out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ conducts at mid-rail even at ss (the PMOS does not); small W for a charge
*   step on opening below 0.2 % of the output
XMTP  in   stdb out vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ cancels part of the NMOS's charge step
* std inverter for the PMOS's gate
XMIP  stdb std vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMIN  stdb std vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPD  out  pd  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ^ pd: vngf to vss, outputs off (discharges ~9 pF in ~0.1 us)
.ends tahgm_filter
