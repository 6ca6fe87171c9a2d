* Noise at x12 in the time domain
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include benches/include/readout.spice
.include cells/csink.spice
.include cells/ota.spice
.include cells/capnet.spice
.include cells/trimdac.spice
.include cells/comp.spice
.include cells/core.spice

* scripts/noise_tran.py runs this deck: it writes the sources' include (.param nrows, tsrc the
* sample interval, and the filesource model nsrc whose file holds the three sources, shaped from
* noise.sp's densities with a fixed seed) and puts its name, and the output file's, in its copy
.include noise_tran_src.spice
.param tstop = {nrows*trow}

.include benches/include/core_bench.spice
* the same bench as noise.sp, run through rows in the readout timing: RS on, RST for trst at
* each row's start, az falling at t0row and rising 1 ns after the ADC's sample, no TX, no charge
xpix colfar rs rst 0 0 vdda 0 benchpix
xline colfar coll colrc
vrs rs 0 {vdd+vboost}
vrst rst 0 pulse(0 {vdd+vboost} 0 {tedge} {tedge} {trst-tedge} {trow})
vaz  az  0 pulse({vdd} 0 {t0row} {tedge} {tedge} {tsmp+1n-t0row-tedge} {trow})
vazb azb 0 pulse(0 {vdd} {t0row} {tedge} {tedge} {tsmp+1n-t0row-tedge} {trow})
xcore col out out vcm inp nbias az azb bon boff bon boff bon boff
+ boff bon boff bon boff bon boff bon bon boff boff bon vtrimh vtrimm vtriml vdda 0 core
xcomp out vdark boff bon boff bon dec vdda 0 comp
* the equivalent sources where noise.sp's transfers were taken: in series with col (vcolac),
* in series with the OTA's + input (vinp), into the sink's mirror gate (inb)
ansrc [%vd(col coll) %vd(inp vcm) %id(0 nbias)] nsrc

.tran {tsrc} {tstop} 0 {tsrc}

.control
set num_threads=1
save v(out)
run
wrdata noise_tran_out.txt v(out)
.endc
.end
