* Drawn core: OTA, capacitor network and trim DAC

.subckt core col out oo vcm inp nbias az azb bank0 bank0b bank1 bank1b bank2 bank2b
+ d0 d0b d1 d1b d2 d2b d3 d3b d4 d4b dh dhb vtrimh vtrimm vtriml vdda vss
xota  inp x oo nbias vdda vss ota
xcap  x out col vcm az azb bank0 bank0b bank1 bank1b bank2 bank2b vdda vss capnet
xtrim x vtrimh vtrimm vtriml d0 d0b d1 d1b d2 d2b d3 d3b d4 d4b dh dhb az vss trimdac
.ends core
