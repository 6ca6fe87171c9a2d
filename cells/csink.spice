* Cascoded NMOS column sink
* junctions: ad = as = W x 0.29, pd = ps = 2 (W + 0.29)

.subckt csink col ibias nbias vdda vss
* ---- input branch: ibias -> R_c -> cascode -> diode-connected unit (gate on the cascode's drain) ----
* the cascodes' gate is the ibias pin itself, R_c above the diode's gate: no bias branch of its own
XRC ibias nd vss sky130_fd_pr__res_high_po w=0.35 l=80
* R_c: ibias x R_c sets the cascodes' gate, and so XMS's drain (nsd) near its saturation voltage;
* l 80 um: col's compliance 0.36-0.44 V over the corners (l 50-120 swept)
XMCI nd ibias di vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* input cascode 10 um, wider than XMC's 3.5 um unit: its lower VGS keeps XMD's drain (di) near
* 0.36 V at tt, where the OTA's mirrors were sized on nbias, while XMS's drain sits 45 mV lower
* for col's compliance; matched cascodes at R_c 60 um put XMD at 0.27 V and the OTA 1.1 uA up
* (power 165.2 uW at tt). XMS below XMD's drain leaves I_col 1.8 % under 7 x ibias (13.75 uA)
XMD di nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
* mirror unit, table nfet L=4 gm/ID=6: ID/W=1.25 uA/um (2 uA in 1.5 um)
RTIE nd nbias sky130_fd_pr__res_generic_m1 w=0.5 l=0.5
* net separator: the diode's gate to its drain, one square of metal 1
XCF nbias vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
* mirror-gate filter, 1.0 pF: (22.35 um)^2 x 2 fF/um^2; its R is the diode's own 1/gm (82-108
* kOhm), so it adds no noise source; size set by start-up: I_col settles 1.8-2.15 us after ibias

* ---- column sink: 7 units (14 uA) under a cascode ----
* 14 uA: the column settles after RST opens within the 0.5 us before az falls (the follower's gm
* sets it against Cin's 3.6 pF): 80 uV of tail left at ff_hot_chigh against 121 uV at 12 uA
* (1.0 mV at out against 1.45); m with mult = m, so mismatch scales with the units
XMS nsd nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=4 m=7 mult=7 ad=0.435 as=0.435 pd=3.58 ps=3.58
* I_col multiplier: m=7 of the XMD unit
XMC col ibias nsd vss sky130_fd_pr__nfet_g5v0d10v5 W=3.5 L=1 m=7 mult=7 ad=1.015 as=1.015 pd=7.58 ps=7.58
* cascode: 7 units of 3.5 um at 2 uA, near weak inversion: its saturation voltage least; W 2.5
* left col's compliance at 0.47 V at ss_hot and ff_hot_chigh; W 5 reached 0.43 V but its
* gate-drain overlap moves the cascodes' gate with col and lengthened the column's tail after RST
* opens (failures 97)
.ends csink
