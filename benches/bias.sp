Detector bias change from 5 to 50 nA with rows switching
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

* Row timing: a 1 us lead-in in the reset state, then rows of 2.5 us
* ROW and ISO high for 2075 ns from each row start, RESET_B low for the first 50 ns
Vddd vddd 0 {vdd}
Vrow row_src 0 pulse(0 {vdd} 1u 1n 1n 2074n 2.5u)
Viso iso_src 0 pulse({vdd} 0 3075n 1n 1n 424n 2.5u)
Vreset reset_src 0 pulse(0 {vdd} 1050n 1n 1n 2449n 2.5u)
Xrow row_src row vddd 0 drive
Xrow_b row_src row_b vddd 0 drive_b
Xiso iso_src iso vddd 0 drive
Xreset reset_src reset_b vddd 0 drive

* Column
Ibias vdd ibias 1u
Xbias ibias vbn vbp vcasc viso vdd 0 bias
Rcom vcom_src vcom 1k
Rrst vrst_src vrst 1k
Xhalf vcom coms comg vnw vbp vbn vdd 0 column_half
Xint col dump sfout viso iso vrst reset_b 0 vbn vdd 0 integrator

* Column wires
Cw_comg comg 0 0.3p
Cw_coms coms 0 0.1p
Cw_vnw vnw 0 0.1p
Cw_vcasc vcasc 0 0.1p
Cw_col col 0 0.1p
Cw_dump dump 0 0.1p

* Pixel under test, selected every row
Xdet0 det0 vcom_src detector idet={idet}
Xpixel0 det0 row row_b col dump coms comg vnw vcasc vdd 0 pixel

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
save v(det0) v(det1) v(det2) v(det3) v(det4) v(det5) v(det6) v(det7) v(det8) v(det9) v(det10) v(det11) v(det12) v(det13) v(det14) v(det15) v(vcom_src)

* 5 nA
alterparam idet=5n
reset
tran 10n 8.5u
let worst = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran det_level find v(det$k) at=1.075u
  let offset = abs(det_level - v(vcom_src)[0])
  if offset > worst
    let worst = offset
  end
end
set start_error5 = "$&worst"
meas tran det_mean5 avg v(det0) from=6.075u to=8.075u
set det_mean5 = "$&det_mean5"

* 50 nA
alterparam idet=50n
reset
tran 10n 8.5u
let worst = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran det_level find v(det$k) at=1.075u
  let offset = abs(det_level - v(vcom_src)[0])
  if offset > worst
    let worst = offset
  end
end
set start_error50 = "$&worst"
meas tran det_mean50 avg v(det0) from=6.075u to=8.075u
set det_mean50 = "$&det_mean50"

* Change of the mean DET voltage over integration
let delta_mv = 1000*abs($det_mean50 - $det_mean5)
* Every DET must sit within 3 mV of VCOM before the first integration
let start_error = max($start_error5, $start_error50)
print start_error
if start_error < 0.003
  print delta_mv
else
  echo "A DET is more than 3 mV from VCOM before the first integration, so no figure is printed."
end
.endc
.end
