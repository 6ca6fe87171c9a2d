* OTA open loop
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/csink.spice
.include cells/ota.spice

.param vt = 0.9
.param cload = 1.15p

vota vdda_ota 0 {vdd}
vcs vdda_cs 0 {vdd}
ib vdda_cs ibias 2u
vcol col 0 1.3
xcs col ibias nbias vdda_cs 0 csink

vcm inp 0 0.9
* DC servo
eserv ns 0 out vtn 1
vtn vtn 0 {vt - 0.9}
lserv ns sx 1e9
csx sx 0 1
vac inn sx dc 0 ac 1
xota inp inn out nbias vdda_ota 0 ota
cl out 0 {cload}

* a second OTA in unity gain into 5.5 pF, for the auto-zero noise estimate (own supply and input)
votn vdda_n 0 {vdd}
vcmn inpn 0 dc 0.9 ac 1
xotn inpn outn outn nbias vdda_n 0 ota
cln outn 0 5.5p

.control
set num_threads=1
save out inn sx col outn vota#branch vcol#branch vac#branch
* ---- out at 0.9 V, 1.15 pF ----
op
let i_ota = -vota#branch * 1e6
let i_col = -vcol#branch * 1e6
echo "i_ota_ua = $&i_ota"
echo "i_col_ua = $&i_col"
let vos_sys_uv = abs(v(inn) - 0.9) * 1e6
echo "vos_sys_uv = $&vos_sys_uv"
ac dec 40 1 1g
let tm = db(-v(out)/(v(inn)-v(sx)))
let tp = 180/pi * cph(-v(out)/(v(inn)-v(sx)))
meas ac a0lo find tm at=1
meas ac fu_lo when tm=0 fall=1
meas ac ph_lo find tp when tm=0 fall=1
let cin = abs(imag(vac#branch)) / (2 * pi * frequency) * 1e15
meas ac cinn find cin at=1e5
set v_cin = "$&cinn"
set v_a0lo = "$&a0lo"
set v_fulo = "$&fu_lo"
set v_phlo = "$&ph_lo"
* ---- out at 2.1 V, 1.15 pF ----
alterparam vt = 2.1
reset
ac dec 40 1 1g
let tm = db(-v(out)/(v(inn)-v(sx)))
let tp = 180/pi * cph(-v(out)/(v(inn)-v(sx)))
meas ac a0hi find tm at=1
meas ac fu_hi when tm=0 fall=1
meas ac ph_hi find tp when tm=0 fall=1
set v_a0hi = "$&a0hi"
set v_fuhi = "$&fu_hi"
set v_phhi = "$&ph_hi"
* ---- out at 0.9 V, 5.5 pF (auto-zero load) ----
alterparam vt = 0.9
alterparam cload = 5.5p
reset
ac dec 40 1 1g
let tm = db(-v(out)/(v(inn)-v(sx)))
let tp = 180/pi * cph(-v(out)/(v(inn)-v(sx)))
meas ac fu_az when tm=0 fall=1
meas ac ph_az find tp when tm=0 fall=1
let a0_db_lo = $v_a0lo
let a0_db_hi = $v_a0hi
let gbw_mhz = min($v_fulo, $v_fuhi) / 1e6
let pm_deg = 180 + min($v_phlo, $v_phhi)
let ugf_az_mhz = fu_az / 1e6
let pm_az_deg = 180 + ph_az
let cin_inn_ff = $v_cin
echo "cin_inn_ff = $&cin_inn_ff"
echo "a0_db_lo = $&a0_db_lo"
echo "a0_db_hi = $&a0_db_hi"
echo "gbw_mhz = $&gbw_mhz"
echo "pm_deg = $&pm_deg"
echo "ugf_az_mhz = $&ugf_az_mhz"
echo "pm_az_deg = $&pm_az_deg"
let fnd_over_ugf_az = 1 / tan((90 - pm_az_deg) * pi / 180)
echo "fnd_over_ugf_az = $&fnd_over_ugf_az"
* ---- auto-zero noise ----
noise v(outn) vcmn dec 20 1 1g
let vn_az_uv = onoise_total * 1e6
echo "vn_az_uv = $&vn_az_uv"
* ---- column sink compliance ----
dc vcol 0.2 1.3 0.005
let ic = -vcol#branch
let icn = ic / ic[length(ic) - 1]
meas dc vcsat when icn=0.99 cross=1
let vcol_min_sat = vcsat
echo "vcol_min_sat = $&vcol_min_sat"
.endc
.end
