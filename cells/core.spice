* core: the drawn core of coltrimamp, ota + capnet + trimdac (architecture: Blocks, core).
* This level holds no devices of its own; the leaf cells come from their own files (decks include
* cells/ota.spice, cells/capnet.spice and cells/trimdac.spice ahead of this file).
*
* x is the summing node: OTA inverting input, MIM top plates of Cin, Cf and the trim units.
* The OTA's non-inverting input is its own pin, inp, which the top level joins to vcm (0.9 V,
* tied to vdark by the application); vcm itself holds the disabled banks' bottom plates. The
* phase-margin benches put their AC source on inp alone (design review R12).
* The OTA's output is its own pin, oo; out holds Cf's bottom plates and the AZ switch. The top
* level joins them, so that a bench can break the loop between them by Tian's method (R12).
*
* Ports: col out oo vcm inp nbias az azb bank0 bank0b bank1 bank1b bank2 bank2b
*        d0 d0b d1 d1b d2 d2b d3 d3b d4 d4b dh dhb vtrimh vtriml vdda vss

.subckt core col out oo vcm inp nbias az azb bank0 bank0b bank1 bank1b bank2 bank2b
+ d0 d0b d1 d1b d2 d2b d3 d3b d4 d4b dh dhb vtrimh vtriml vdda vss
xota  inp x oo nbias vdda vss ota
xcap  x out col vcm az azb bank0 bank0b bank1 bank1b bank2 bank2b vdda vss capnet
xtrim x vtrimh vtriml d0 d0b d1 d1b d2 d2b d3 d3b d4 d4b dh dhb az vss trimdac
.ends core
