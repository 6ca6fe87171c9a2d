* Level shifter delay table
.title ls_delay
.control
set num_threads=1
shell mkdir -p build/tables
echo "corner,process,vdd_v,vddd_v,temp_c,up_out_rise_ns,up_out_fall_ns,up_outb_rise_ns,up_outb_fall_ns,dn_rise_ns,dn_fall_ns,i_idle_max_na" > build/tables/ls_delay.csv
foreach c tt ss_hot ss_cold ff_hot
  set proc = tt
  set va = 3.3
  set vd = 1.8
  set tc = 27
  strcmp r $c ss_hot
  if $r eq 0
    set proc = ss
    set va = 2.97
    set vd = 1.62
    set tc = 85
  end
  strcmp r $c ss_cold
  if $r eq 0
    set proc = ss
    set va = 2.97
    set vd = 1.62
    set tc = -20
  end
  strcmp r $c ff_hot
  if $r eq 0
    set proc = ff
    set va = 3.63
    set vd = 1.98
    set tc = 85
  end
  echo "* ls_delay $c" > build/tables/ls_delay.cir
  echo ".lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $proc" >> build/tables/ls_delay.cir
  echo ".include cells/ls_up.spice" >> build/tables/ls_delay.cir
  echo ".include cells/ls_dn.spice" >> build/tables/ls_delay.cir
  echo ".temp $tc" >> build/tables/ls_delay.cir
  echo "va vdda 0 $va" >> build/tables/ls_delay.cir
  echo "vd vddd 0 $vd" >> build/tables/ls_delay.cir
  echo "vu iu 0 pulse(0 $vd 20n 0.2n 0.2n 40n 100n)" >> build/tables/ls_delay.cir
  echo "vn in 0 pulse(0 $va 20n 0.5n 0.5n 40n 100n)" >> build/tables/ls_delay.cir
  echo "xu iu ou oub vddd vdda 0 ls_up" >> build/tables/ls_delay.cir
  echo "cu ou 0 20f" >> build/tables/ls_delay.cir
  echo "cub oub 0 20f" >> build/tables/ls_delay.cir
  echo "xn in on vdda vddd 0 ls_dn" >> build/tables/ls_delay.cir
  echo "cn on 0 10f" >> build/tables/ls_delay.cir
  echo ".end" >> build/tables/ls_delay.cir
  source build/tables/ls_delay.cir
  save v(iu) v(ou) v(oub) v(in) v(on) i(va) i(vd)
  tran 0.01n 200n
  * a measure that fails keeps the -1 set here, and the line says FAILED
  let uor = -1
  let uof = -1
  let ubf = -1
  let ubr = -1
  let dnr = -1
  let dnf = -1
  let hu = $vd / 2
  let ha = $va / 2
  meas tran uor trig v(iu) val=$&hu rise=2 targ v(ou) val=$&ha rise=2
  meas tran uof trig v(iu) val=$&hu fall=2 targ v(ou) val=$&ha fall=2
  meas tran ubf trig v(iu) val=$&hu rise=2 targ v(oub) val=$&ha fall=2
  meas tran ubr trig v(iu) val=$&hu fall=2 targ v(oub) val=$&ha rise=2
  meas tran dnr trig v(in) val=$&ha rise=2 targ v(on) val=$&hu rise=2
  meas tran dnf trig v(in) val=$&ha fall=2 targ v(on) val=$&hu fall=2
  * idle: input high 155..160 ns, low 195..200 ns (settled)
  meas tran ia1 avg i(va) from=155n to=160n
  meas tran id1 avg i(vd) from=155n to=160n
  meas tran ia0 avg i(va) from=195n to=200n
  meas tran id0 avg i(vd) from=195n to=200n
  let imax = max(max(abs(ia1), abs(id1)), max(abs(ia0), abs(id0))) * 1e9
  let a1 = uor * 1e9
  let a2 = uof * 1e9
  let a3 = ubr * 1e9
  let a4 = ubf * 1e9
  let a5 = dnr * 1e9
  let a6 = dnf * 1e9
  let ok = (uor gt 0) * (uof gt 0) * (ubf gt 0) * (ubr gt 0) * (dnr gt 0) * (dnf gt 0)
  if ok
    echo "$c,$proc,$va,$vd,$tc,$&a1,$&a2,$&a3,$&a4,$&a5,$&a6,$&imax" >> build/tables/ls_delay.csv
  else
    echo "$c,$proc,$va,$vd,$tc,FAILED" >> build/tables/ls_delay.csv
  end
  destroy all
  remcirc
end
shell cat build/tables/ls_delay.csv
.endc
.end
