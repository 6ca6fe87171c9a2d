* Capacitor trim DAC
* junctions: ad = as = W x 0.29, pd = ps = 2 (W + 0.29)

.subckt trimdac x vtrimh vtrimm vtriml d0 d0b d1 d1b d2 d2b d3 d3b d4 d4b dh dhb az vss
* ---- half step: one Ct on bh, bh on vtrimm or vtriml
* Ct 9.2 fF: W = L = 2 um, (2.15 um)^2 x 2 fF/um^2; 52 mV of references: 0.48 fC / 299 fF = 1.6 mV
* a step; 31 units, 287 fF on x; one instance a unit
XCH x bh sky130_fd_pr__cap_mim_m3_1 W=2 L=2
* half-step switches: minimum size, as every bit; vtrimm, the array's midpoint reference, draws
* no static current in the column
XHH bh dh  vtrimm vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLH bh dhb vtriml vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ---- bit 0: 1 Ct on node b0
XC0_1 x b0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
* bit 0 switches: minimum size, 2.9 V of drive on the low references; the MSB's 147 fF charges in
* about 1 ns; channel charge lands on the plate, not on x
XH0 b0 d0  vtrimh vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL0 b0 d0b vtriml vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ---- bit 1: 2 Ct on node b1
XC1_1 x b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC1_2 x b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
* bit 1 switches: minimum size, as bit 0
XH1 b1 d1  vtrimh vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL1 b1 d1b vtriml vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ---- bit 2: 4 Ct on node b2
XC2_1 x b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC2_2 x b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC2_3 x b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC2_4 x b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
* bit 2 switches: minimum size, as bit 0
XH2 b2 d2  vtrimh vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL2 b2 d2b vtriml vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ---- bit 3: 8 Ct on node b3
XC3_1 x b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC3_2 x b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC3_3 x b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC3_4 x b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC3_5 x b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC3_6 x b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC3_7 x b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC3_8 x b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
* bit 3 switches: minimum size, as bit 0
XH3 b3 d3  vtrimh vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL3 b3 d3b vtriml vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ---- bit 4: 16 Ct on node b4
XC4_1 x b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC4_2 x b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC4_3 x b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC4_4 x b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC4_5 x b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC4_6 x b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC4_7 x b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC4_8 x b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC4_9 x b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC4_10 x b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC4_11 x b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC4_12 x b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC4_13 x b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC4_14 x b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC4_15 x b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC4_16 x b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
* bit 4 switches: minimum size, as bit 0
XH4 b4 d4  vtrimh vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL4 b4 d4b vtriml vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends trimdac
