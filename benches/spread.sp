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

* Fifteen more pixels on the dump, so that each amplifier branch carries its column current
Xdet1 det1 vcom_src detector idet={idet}
Xpixel1 det1 0 vdd col dump coms comg vnw vcasc vdd 0 pixel
Xdet2 det2 vcom_src detector idet={idet}
Xpixel2 det2 0 vdd col dump coms comg vnw vcasc vdd 0 pixel
Xdet3 det3 vcom_src detector idet={idet}
Xpixel3 det3 0 vdd col dump coms comg vnw vcasc vdd 0 pixel
Xdet4 det4 vcom_src detector idet={idet}
Xpixel4 det4 0 vdd col dump coms comg vnw vcasc vdd 0 pixel
Xdet5 det5 vcom_src detector idet={idet}
Xpixel5 det5 0 vdd col dump coms comg vnw vcasc vdd 0 pixel
Xdet6 det6 vcom_src detector idet={idet}
Xpixel6 det6 0 vdd col dump coms comg vnw vcasc vdd 0 pixel
Xdet7 det7 vcom_src detector idet={idet}
Xpixel7 det7 0 vdd col dump coms comg vnw vcasc vdd 0 pixel
Xdet8 det8 vcom_src detector idet={idet}
Xpixel8 det8 0 vdd col dump coms comg vnw vcasc vdd 0 pixel
Xdet9 det9 vcom_src detector idet={idet}
Xpixel9 det9 0 vdd col dump coms comg vnw vcasc vdd 0 pixel
Xdet10 det10 vcom_src detector idet={idet}
Xpixel10 det10 0 vdd col dump coms comg vnw vcasc vdd 0 pixel
Xdet11 det11 vcom_src detector idet={idet}
Xpixel11 det11 0 vdd col dump coms comg vnw vcasc vdd 0 pixel
Xdet12 det12 vcom_src detector idet={idet}
Xpixel12 det12 0 vdd col dump coms comg vnw vcasc vdd 0 pixel
Xdet13 det13 vcom_src detector idet={idet}
Xpixel13 det13 0 vdd col dump coms comg vnw vcasc vdd 0 pixel
Xdet14 det14 vcom_src detector idet={idet}
Xpixel14 det14 0 vdd col dump coms comg vnw vcasc vdd 0 pixel
Xdet15 det15 vcom_src detector idet={idet}
Xpixel15 det15 0 vdd col dump coms comg vnw vcasc vdd 0 pixel

.control
set num_threads=1
op
let offset_mv = 1000*(v(det0) - v(vcom_src))
print offset_mv
.endc
.end
