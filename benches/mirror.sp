Pixel mirror gain from 5 to 50 nA with rows switching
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
Viso iso_src 0 pulse(0 {vdd} 1u 1n 1n 2074n 2.5u)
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
* The ammeter in its COL line reads the charge that the pixel takes from the integrator.
Xdet0 det0 vcom_src detector idet={idet}
Xpixel0 det0 row row_b col0 dump coms comg vnw vcasc vdd 0 pixel
Vmeter col col0 0

* Fifteen more pixels on the dump
Xrest col dump coms comg vnw vcasc vcom_src vdd 0 unselected_pixels idet={idet}

.control
set num_threads=1
save v(det0) v(xrest.det1) v(xrest.det2) v(xrest.det3) v(xrest.det4) v(xrest.det5) v(xrest.det6) v(xrest.det7) v(xrest.det8) v(xrest.det9) v(xrest.det10) v(xrest.det11) v(xrest.det12) v(xrest.det13) v(xrest.det14) v(xrest.det15) v(vcom_src) v(vcom) i(vmeter)

* Start check over both runs
set start_error = 0
set start_drift = 0

* 5 nA, then 50 nA
foreach current 5 50
  alterparam idet={$current}n
  reset
  tran 10n 8.5u
  let worst_error = 0
  let worst_drift = 0
  meas tran vcom_level find v(vcom) at=1u
  foreach node det0 xrest.det1 xrest.det2 xrest.det3 xrest.det4 xrest.det5 xrest.det6 xrest.det7 xrest.det8 xrest.det9 xrest.det10 xrest.det11 xrest.det12 xrest.det13 xrest.det14 xrest.det15
    let det_now = 1e3
    let det_before = -1e3
    meas tran det_now find v($node) at=1u
    meas tran det_before find v($node) at=0.5u
    if abs(det_now - vcom_level) > worst_error
      let worst_error = abs(det_now - vcom_level)
    end
    if abs(det_now - det_before) > worst_drift
      let worst_drift = abs(det_now - det_before)
    end
  end
  if worst_error > $start_error
    set start_error = "$&worst_error"
  end
  if worst_drift > $start_drift
    set start_drift = "$&worst_drift"
  end
  let charge = 1
  meas tran charge integ i(vmeter) from=6.075u to=8.075u
  set charge$current = "$&charge"
end

* Output charge change over input charge change, one 2 us integration
let gain = ($charge50 - $charge5)/(45n*2u)
* Every DET within 70 mV of VCOM and moved under 0.5 mV over the 0.5 us before the first integration
let start_error_mv = 1000*$start_error
let start_drift_mv = 1000*$start_drift
print start_error_mv start_drift_mv
if start_error_mv < 70 and start_drift_mv < 0.5
  print gain
else
  echo "A DET is not settled near VCOM before the first integration, so no figure is printed."
end
.endc
.end
