* csink: cascoded NMOS column sink
*
* Ports: col (column line, sink drain), ibias (bench bias current in, 2 uA), nbias (the input
* diode's gate, filtered by XCF, exported to the OTA's mirrors), vdda (3.3 V), vss.
*
* I_col = 6 x ibias = 12 uA, not the plan's 4 uA: a dark row after a full-scale row must settle
* col (pixel follower into Cin 3.6 pF plus about 1 pF of line) to about 80 uV (1 mV at out, x12)
* before az falls, and the column's own tail after RST opens must be small when az falls, since
* calibration (pixel in reset) never sees it. With az rising at the previous row's sample, 8, 10
* and 12 uA gave ghost_x12 0.47, 0.18 and 0.13 mV at ff_hot_chigh; 10 uA left 3.45 mV after
* calibration there (col still 150 uV from its final level when az fell, readrow.sp) against
* 2.47 mV at 12 uA (signoff sim ghost, readrow and startup, 2026-12-22). 12 uA costs 6.6 uW of the
* power row against 10 uA.
* The multiplier is the one m = 6 on XMS (and 3 cascode units) against the single unit XMD.
*
* Mirror unit (shared with the OTA): nfet W = 1.5 um, L = 4 um at 2 uA, 1.33 uA/um. Table point
* nfet L=4 gm/ID=6: ID/W=1.25 uA/um. The low gm/ID keeps the sinks' noise current small (the OTA's
* sinks dominated its noise at gm/ID 8, L = 2) and L = 4 gives them area against 1/f noise; the
* price is a saturation voltage near 0.28 V (tt), which the cascode bias below leaves room for.
*
* The input diode is cascoded like the output (XMCI over XMD), so XMD and XMS sit at the same
* drain voltage: a plain diode at 1 V against the sink's 0.33 V made the ratio 6 % low (L = 2).
* Instances with m also give mult = m: the kit scales a device's mismatch by sqrt(l*w*mult), and
* m alone leaves it at one finger's.
* The diode's gate reaches the nbias pin through a one-square metal-1 resistor, the kit's net
* separator, so that the bench's current pin and the exported gate stay two named nets.
*
* Mirror-gate filter. The mirror copies its input diode's noise current into the column x6 (in
* power x36): at tt XMD gave 54 of the 93 uV of the noise row's amplify term, spread from 100 kHz
* to 3 MHz (noise.sp by source). XCF on nbias filters it with the diode's own 1/gm as the R: a
* resistor in series adds its own 4kTR, and a trial with 40 kOhm of res_high_po and 1 pF feeding
* XMS alone gave 108.3 uV at tt against 107.1 with XCF on nbias, the resistor alone 22 uV of it
* (scratch noise runs, 2026-12-22). The filter feeds XMS and the OTA's mirrors alike: they stay on
* one node, and for the OTA nbias noise is common mode in its folding sinks and tail.
* Its size is set by start-up, not by noise: ibias (2 uA) must charge every gate on nbias and XCF,
* and the small-signal time constant is 0.115-0.153 us at the five corners (1.18-1.42 pF on nbias
* against the diode's 82-108 kOhm; AC into nbias, csink with the OTA, scratch run 2026-12-22).
* XCF does not depend on XMS's multiplier; XMS's gates are a small part of nbias's capacitance.
* I_col within 1e-4 of its final value after ibias steps on (csink with the OTA, col at 1.3 V):
* 0.85 us without XCF, 1.8-2.15 us with it at the five corners (scratch transient, reltol 1e-6,
* 2026-12-22): past the 1 us before en, inside the first AZ (en + 2 us). Noise row with 0, 0.5,
* 1 and 2 pF: 110.9, 108.7, 107.1, 105.0 uV at tt (noise.sp). A larger C needs the sink settled
* later than the first AZ, or a bypass of the filter at power-up driven from the ctrl.
*
* Figures (bench ota_ol, 2026-12-22, with XCF): I_col 12.03 uA at tt, ss_hot and ss_cold;
* compliance (I_col 1 % below its value at col = 1.3 V) 0.41 V at tt, 0.38 V at ss_cold, 0.47 V
* at ss_hot. At 12 uA, XCF moved settle_x12 at ss_hot from 1.455 to 1.460 us and ghost_x12 from
* 0.575 to 0.607 mV (signoff sim).

.subckt csink col ibias nbias vdda vss
* ---- input branch: ibias -> cascode -> diode-connected unit (gate on the cascode's drain) ----
XMCI ibias vcn di vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* input cascode at XMC's density, table nfet L=1 gm/ID=13.5: ID/W=0.8 uA/um (2 uA in 2.5 um)
XMD di nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
* mirror unit, table nfet L=4 gm/ID=6: ID/W=1.25 uA/um (2 uA in 1.5 um)
RTIE ibias nbias sky130_fd_pr__res_generic_m1 w=0.5 l=0.5
* net separator: the diode's gate to its drain, one square of metal 1
XCF nbias vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
* mirror-gate filter, 1.0 pF: (22.35 um)^2 x 2 fF/um^2; its R is the diode's own 1/gm (82-108
* kOhm), so it adds no noise source; size set by start-up (header)

* ---- column sink: 6 units (12 uA) under a cascode ----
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
