* Cascoded NMOS column sink
* junctions: ad = as = W x 0.29, pd = ps = 2 (W + 0.29)

.subckt csink col ibias nbias vdda vss
* ---- input branch: ibias -> cascode -> diode-connected unit (gate on the cascode's drain) ----
* cascoded like the output, so XMD and XMS share a drain voltage (a plain diode: ratio 6 % low)
XMCI ibias vcn di vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* input cascode at XMC's density, table nfet L=1 gm/ID=13.5: ID/W=0.8 uA/um (2 uA in 2.5 um)
* low gm/ID keeps the sinks' noise current small, L = 4 gives area against 1/f; VDSsat near 0.28 V
XMD di nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
* mirror unit, table nfet L=4 gm/ID=6: ID/W=1.25 uA/um (2 uA in 1.5 um)
RTIE ibias nbias sky130_fd_pr__res_generic_m1 w=0.5 l=0.5
* net separator: the diode's gate to its drain, one square of metal 1
XCF nbias vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
* mirror-gate filter, 1.0 pF: (22.35 um)^2 x 2 fF/um^2; its R is the diode's own 1/gm (82-108
* kOhm), so it adds no noise source; size set by start-up: I_col settles 1.8-2.15 us after ibias

* ---- column sink: 6 units (12 uA) under a cascode ----
* 12 uA, not the plan's 4: col settles after a full-scale row before az falls (ghost_x12 0.13 mV
* at ff_hot_chigh against 0.47 mV at 8 uA); m with mult = m, so mismatch scales with the units
XMS nsd nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=4 m=6 mult=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
* I_col multiplier: m=6 of the XMD unit
XMC col vcn nsd vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1 m=3 mult=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
* cascode, table nfet L=1 gm/ID=13.5: ID/W=0.8 uA/um (12 uA in 15 um); saturation voltage 0.1 V

* ---- cascode bias: 1 uA into a self-cascode stack that puts XMS's drain 0.1 V above its
* ---- saturation voltage (0.37 V at tt, 0.34 V at ss_cold, 0.43 V at ss_hot)
XMB1 pa nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=4 ad=0.218 as=0.218 pd=2.08 ps=2.08
* half a mirror unit: about 1 uA into the PMOS diode (a whole unit cost 3.3 uW; power margin)
XMPA pa pa vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* table pfet L=2 gm/ID=8: ID/W=0.51 uA/um (1 uA in 2 um)
XMPB vcn pa vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* equal to XMPA: 1 uA into the stack
XMCB vcn vcn sa vss sky130_fd_pr__nfet_g5v0d10v5 W=1.25 L=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
* diode at the cascodes' density (1 uA in 1.25 um, 0.8 uA/um), so VGS(XMCB) = VGS(XMC)
XMR sa vcn vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* triode bottom of the stack; W/L set by sweep: L = 4 left XMS 0.05 V above saturation at tt,
* L = 5 leaves 0.1 V for a compliance of 0.38 V at ss_cold (0.36 V with L = 4)
.ends csink
