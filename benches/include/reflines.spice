* Reference line and trim bit levels, bench part

* ---- one reference line of the array, in 10 sections of 15 columns: src (the buffer's input
* level) through rout to the edge (cdec), the wire to the far end, the transistor column's pin
* (near) there on vsen. Each other column is a copy of the transistor column's current: 15 at
* each section's end, 14 at the far end beside it, 149 in all, so the lump's charge per edge is
* each column's own. k = 1: the line; k = 0: a stiff source at the column. rs, cd: the source's
* output resistance and decoupling; rl, cl: the wire's
.subckt refline src near k=1 rs=50 cd=1n rl=84 cl=1p
rsrc src e {rs*k + 1m}
cdec e 0 {cd}
r1 e n1 {rl/10*k + 1m}
c1 n1 0 {cl/10}
f1 n1 0 vsen {15*k}
r2 n1 n2 {rl/10*k + 1m}
c2 n2 0 {cl/10}
f2 n2 0 vsen {15*k}
r3 n2 n3 {rl/10*k + 1m}
c3 n3 0 {cl/10}
f3 n3 0 vsen {15*k}
r4 n3 n4 {rl/10*k + 1m}
c4 n4 0 {cl/10}
f4 n4 0 vsen {15*k}
r5 n4 n5 {rl/10*k + 1m}
c5 n5 0 {cl/10}
f5 n5 0 vsen {15*k}
r6 n5 n6 {rl/10*k + 1m}
c6 n6 0 {cl/10}
f6 n6 0 vsen {15*k}
r7 n6 n7 {rl/10*k + 1m}
c7 n7 0 {cl/10}
f7 n7 0 vsen {15*k}
r8 n7 n8 {rl/10*k + 1m}
c8 n8 0 {cl/10}
f8 n8 0 vsen {15*k}
r9 n8 n9 {rl/10*k + 1m}
c9 n9 0 {cl/10}
f9 n9 0 vsen {15*k}
r10 n9 n10 {rl/10*k + 1m}
c10 n10 0 {cl/10}
f10 n10 0 vsen {14*k}
vsen n10 near 0
.ends refline

* ---- a trim bit's 3.3 V levels: lr (the reference code's) in AZ, lc (the held code's) in
* readout; the times are the including deck's
.subckt bitsrc d db lr=0 lc=0
vd d 0 pwl(0 {lc*vdd} {tr0} {lc*vdd} {tr0+tedge} {lr*vdd} {tc1} {lr*vdd} {tc1+tedge} {lc*vdd}
+ {tr1} {lc*vdd} {tr1+tedge} {lr*vdd} {tc2} {lr*vdd} {tc2+tedge} {lc*vdd}
+ {tr2} {lc*vdd} {tr2+tedge} {lr*vdd} {tc3} {lr*vdd} {tc3+tedge} {lc*vdd}
+ {tr3} {lc*vdd} {tr3+tedge} {lr*vdd})
vdb db 0 pwl(0 {(1-lc)*vdd} {tr0} {(1-lc)*vdd} {tr0+tedge} {(1-lr)*vdd} {tc1} {(1-lr)*vdd}
+ {tc1+tedge} {(1-lc)*vdd} {tr1} {(1-lc)*vdd} {tr1+tedge} {(1-lr)*vdd} {tc2} {(1-lr)*vdd}
+ {tc2+tedge} {(1-lc)*vdd} {tr2} {(1-lc)*vdd} {tr2+tedge} {(1-lr)*vdd} {tc3} {(1-lr)*vdd}
+ {tc3+tedge} {(1-lc)*vdd} {tr3} {(1-lc)*vdd} {tr3+tedge} {(1-lr)*vdd})
.ends bitsrc

* ---- the bank lines' 3.3 V levels (1: all three banks on col, x12; 0: none, x2): lb1 in the
* rows before and in row 1, lb2 from row 2's bank edge tb2, lb3 from row 3's tb3; the times are
* the including deck's
.subckt banksrc b bb lb1=1 lb2=1 lb3=1
vb b 0 pwl(0 {lb1*vdd} {tb2} {lb1*vdd} {tb2+tedge} {lb2*vdd} {tb3} {lb2*vdd} {tb3+tedge}
+ {lb3*vdd})
vbb bb 0 pwl(0 {(1-lb1)*vdd} {tb2} {(1-lb1)*vdd} {tb2+tedge} {(1-lb2)*vdd} {tb3}
+ {(1-lb2)*vdd} {tb3+tedge} {(1-lb3)*vdd})
.ends banksrc
