* Column channel top

.subckt coltrimamp vdda vddd vss col out ibias vcm vdark vtrimh vtrimm vtriml
+ clk rst_n en az gain1 gain0 ready code4 code3 code2 code1 code0 codeh sat

* ---- analog
xsink col ibias nbias vdda vss csink
* half step (R13): dh from the shifter's complement, plate on vtrimm except in searches 3 and 4
xcore col out out vcm vcm nbias azh azhb b0h b0hb b1h b1hb b2h b2hb
+ d0h d0hb d1h d1hb d2h d2hb d3h d3hb d4h d4hb dhhb dhh vtrimh vtrimm vtriml vdda vss core
* the comparator's inputs leave out while cal is low (calh complement high)
xcomp out vdark swh swhb sth calhb dec vdda vss comp

* ---- 1.8 V to 3.3 V: every control of the analog side, with its complement
xlaz  az_il  azh azhb vddd vdda vss ls_up
xld0  d0l    d0h d0hb vddd vdda vss ls_up
xld1  d1l    d1h d1hb vddd vdda vss ls_up
xld2  d2l    d2h d2hb vddd vdda vss ls_up
xld3  d3l    d3h d3hb vddd vdda vss ls_up
xld4  d4l    d4h d4hb vddd vdda vss ls_up
xlb0  b0l    b0h b0hb vddd vdda vss ls_up
xlb1  b1l    b1h b1hb vddd vdda vss ls_up
xlb2  b2l    b2h b2hb vddd vdda vss ls_up
xlsw  swl    swh swhb vddd vdda vss ls_up
xlst  stl    sth sthb vddd vdda vss ls_up
xldh  dhl    dhh dhhb vddd vdda vss ls_up
xlcal call   calh calhb vddd vdda vss ls_up
* ---- 3.3 V to 1.8 V: the comparator's decision
xldn  dec    cmpl vdda vddd vss ls_dn

* ---- ctrl through d_cosim: one input vector, one output vector (rtl/coltrim_cosim.sv)
* model coltrim_ctrl_cosim: defined by the deck, which knows the project's path
abin [clk rst_n en az gain1 gain0 cmpl] [dclk drst den daz dg1 dg0 dcmp] bridge_in
actrl [dcmp dg1 dg0 daz den drst dclk]
+ [dcodeh dcal ddh dsat dc4 dc3 dc2 dc1 dc0 drdy dst dsw db2 db1 db0 dd4 dd3 dd2 dd1 dd0 dazi]
+ coltrim_ctrl_cosim
about [dazi dd0 dd1 dd2 dd3 dd4 db0 db1 db2 dsw dst drdy dc0 dc1 dc2 dc3 dc4 dsat ddh dcal dcodeh]
+ [az_il d0l d1l d2l d3l d4l b0l b1l b2l swl stl ready code0 code1 code2 code3 code4 sat dhl call
+ codeh]
+ bridge_out
* bridge delays set on purpose: 0.1 ns in (an input buffer at tt); 1 ns edges out (a flop's
* clock-to-Q and edge into a shifter, chosen); d_cosim adds none
.model bridge_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=0.1n fall_delay=0.1n
.model bridge_out dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=1n t_fall=1n
.ends coltrimamp
