Pixel bias offset at 50 nA, one mismatch draw
.include fixtures.spice
.include ../circuits/pixel.spice
.include ../circuits/column_half.spice
.include ../circuits/integrator.spice
.include ../circuits/bias.spice
.param vdd=1.8 vcom=0.85 idet=50n

* Supplies and pins
Vdd vdd 0 {vdd}
Vcom vcom_src 0 {vcom}
Vrst vrst_src 0 1.4

* Column in its reset state
Ibias vdd ibias 1u
Xbias ibias vbn vbp vcasc viso vdd 0 bias
Rcom vcom_src vcom 1k
Rrst vrst_src vrst 1k
Xhalf vcom coms comg vnw vbp vbn vdd 0 column_half
Xint col dump sfout viso vdd vrst 0 0 vbn vdd 0 integrator

* Column wires
Cw_comg comg 0 0.3p
Cw_coms coms 0 0.1p
Cw_vnw vnw 0 0.1p
Cw_vcasc vcasc 0 0.1p
Cw_col col 0 0.1p
Cw_dump dump 0 0.1p

* Pixel under test
Xdet0 det0 vcom_src detector idet={idet}
Xpixel0 det0 vdd 0 col dump coms comg vnw vcasc vdd 0 pixel

* Fifteen more pixels on the dump
Xrest col dump coms comg vnw vcasc vcom_src vdd 0 unselected_pixels idet={idet}

.control
set num_threads=1
op
let offset_mv = 1000*(v(det0) - v(vcom_src))
print offset_mv
.endc
.end
