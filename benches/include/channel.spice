* Whole channel with its ctrl, bench part
.model coltrim_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/coltrim_cosim.vvp"]

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* the bench's bias current, drawn from vdda
ibias vdda ibias 2u
vdark vdark 0 0.9
* the dark-level offset inserted for the core's worst mismatch sample: vcm - vdark = vins
vcm vcm 0 {0.9 + vins}
vtrh vtrimh 0 0.352
vtrm vtrimm 0 0.326
vtrl vtriml 0 0.3
* rst_n releases at 0.3 us (asynchronous assert, the ctrl releases it through two flops)
vrst_n rst_n 0 pwl(0 0 301n 0 302n {vddd})
* 10 MHz clock, rising edges at k x 100 ns; the timing generator moves its pins 1 ns after an edge
vclk clk 0 pulse(0 {vddd} 0 0.5n 0.5n 49.5n 100n)
* pixel at the far end of the column line
xpix colfar rs rst tx ph vdda 0 benchpix
xline colfar col colrc
xdut vdda vddd 0 col out ibias vcm vdark vtrimh vtrimm vtriml clk rst_n en az gain1 gain0
+ ready code4 code3 code2 code1 code0 codeh sat coltrimamp
* the ADC's 1 pF
cadc out 0 1p
