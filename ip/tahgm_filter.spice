* tahgm_filter: gate RC filter between the mirror's reference and its outputs
*
* Function: Rf (res_high_po) from in (the reference diode's gate, iref)
* to out (vngf, the output gate line), Cf (cap_mim_m3_1) from out to vss.
* It keeps the core's noise above the filter corner off the outputs.
* While std = 1 (start-up, power-down, no headroom) a transmission gate
* shorts Rf, so the outputs settle with the core; pd pulls out to vss.
*
* Ports:
*   vdd vss  supply (vdd also the TG PMOS's well)
*   pd       power-down in, active high: out to vss
*   in       filter input: the mirror block's reference gate (node iref)
*   out      filtered output gate line (vngf)
*   std      bypass control: 1 = Rf shorted
*
* tau = Rf (Cf + gates on vngf) = 33 kOhm x (8 pF + ~1.7 pF): 0.32 us at tt;
* with res/cap high at 125 C, 0.42 us (ss) and 0.43 us (ff). From an ac deck
* of the whole circuit (vngf/iref at -3 dB, schematic, outside CI).
*
.subckt tahgm_filter vdd vss pd in out std
XRF1  in   f1  vss sky130_fd_pr__res_high_po_0p69 l=34
* ^ Rf segment 1 of 2: ~16.5 kOhm (407 ohm head + 325 ohm/sq x 50 sq)
XRF2  f1   out vss sky130_fd_pr__res_high_po_0p69 l=34
* ^ Rf segment 2 of 2: Rf ~ 33 kOhm, so tau stays below 0.45 us at res/cap high, 125 C
* Cf: 4 MIM units of 30 x 30 um (the kit generator's largest), 7.2 pF in all
* (2 fF/um^2): sets tau and keeps the kT/C noise on vngf low; top plate on out
XCF1  out  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF2  out  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF3  out  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF4  out  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XMTN  in   std out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ bypass NMOS: conducts at mid-rail even at ss (the PMOS does not);
*   small W keeps the charge step on opening below 0.2 % of the output
XMTP  in   stdb out vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ bypass PMOS: cancels part of the NMOS's charge step
XMIP  stdb std vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* ^ std inverter for the TG's PMOS
XMIN  stdb std vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ^ std inverter
XMPD  out  pd  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ^ pd: vngf to vss, outputs off (discharges 9 pF in ~0.1 us)
.ends tahgm_filter
