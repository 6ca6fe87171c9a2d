# Device cells of the core
# $::env(GEN_LIST): "name device w l nf" a line (core.py writes it); NAME.gds into $::env(GEN_DIR)

set dir $::env(GEN_DIR)
set f [open $::env(GEN_LIST)]
foreach line [split [read $f] "\n"] {
    if {[llength $line] < 5} continue
    lassign $line name dev w l nf
    cellname create $name
    load $name
    box values 0 0 0 0
    set p [sky130::${dev}_defaults]
    dict set p w $w
    dict set p l $l
    if {[string match *fet* $dev]} {
        dict set p nf $nf
        # metal 1 on the guard ring's lower side: the body is wired from below
        dict set p viagb 100
    } elseif {[string match *res_* $dev]} {
        # the resistor's guard ring: metal 1 on its lower side, as the MOS rings
        dict set p viagb 100
    }
    magic::gencell sky130::$dev d {*}$p
    gds write $dir/$name.gds
}
close $f
quit -noprompt
