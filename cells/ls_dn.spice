* Level shifter, 3.3 V to 1.8 V
* junctions: thick ad = as = W x 0.29, pd = ps = 2 (W + 0.29); thin W x 0.27, 2 (W + 0.27)
.subckt ls_dn in out vdda vddd vss
* thick inverter on vddd: its PMOS has only vddd (1.62 V at ss_cold) of gate
* drive against |Vt| near 1.1 V, so it is wide (W 4); the NMOS has 3.3 V (W 1).
xm1 m in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 m in vddd vddd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* thin inverter: out drives a sky130_fd_sc_hd gate or flop input and wire,
* up to 10 fF, the table's load. PMOS L 0.35 for leakage (see ls_up).
xm3 out m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xm4 out m vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.54 as=0.54 pd=4.54 ps=4.54
.ends ls_dn
