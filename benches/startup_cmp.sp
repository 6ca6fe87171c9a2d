* Calibration with a comparator offset
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* the comparator's offset: a threshold shift dvt of its input device xm1 on top of the corner's
* own delvto (a quarter step of out is 0.4 mV); the row's `at` sets dvt and vins
.param dvt = 0.4m
.csparam dvt_v = {dvt}
* the inserted sample, moved over one step about the core's worst (4.447 mV at tt)
.param vins = 3.967m
.control
let dvt0 = @m.xdut.xcomp.xm1.msky130_fd_pr__pfet_g5v0d10v5[delvto]
let dvt1 = dvt0 + dvt_v
alter @m.xdut.xcomp.xm1.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $&dvt1
let dvt_shift_mv = (@m.xdut.xcomp.xm1.msky130_fd_pr__pfet_g5v0d10v5[delvto] - dvt0) * 1e3
echo "dvt_shift_mv = $&dvt_shift_mv"
.endc
.include benches/include/startup_run.spice
.end
