Model block run: a schematic and a drawn pixel read through the drawn core's integrator and the readout chain

.include "@HEADER@"
.include "@NETLIST@"
.include "@BENCHES@/fixtures.spice"
.param idet=50n vrst=1.4 vclamp=0.72
* Reset state until t0, a lead-in row of the drawn pixel 0, then rows of the schematic pixel 16 and of pixel 0
.param t0=1u row=2.5u

* Supplies and pins
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vcom vcom_source 0 {vcom}
Rcom vcom_source vcom 1k
Vdetcom detcom 0 {vcom}
Vrst vrst_source 0 {vrst}
Rrst vrst_source vrst 1k
Vclamp vclamp_source 0 {vclamp}
Rclamp vclamp_source vclamp 1k
Vibias ibias_supply 0 {vdd}
Ibias ibias_supply ibias 1u

* Row timing from t0
* ROW and ISO high for 2075 ns from each row start, RESET_B low for the first 50 ns, CLAMP high from 25 to
* 75 ns, DISCH high for 25 ns and SAMPLE high for 400 ns from the end of integration
Vrow0 row0_level 0 pwl(0 0 {t0} 0 {t0+1n} {vdd} {t0+2075n} {vdd} {t0+2076n} 0
+ {t0+2*row} 0 {t0+2*row+1n} {vdd} {t0+2*row+2075n} {vdd} {t0+2*row+2076n} 0)
Vrow16 row16_level 0 pwl(0 0 {t0+row} 0 {t0+row+1n} {vdd} {t0+row+2075n} {vdd} {t0+row+2076n} 0)
Viso iso_level 0 pulse(0 {vdd} {t0} 1n 1n 2074n {row})
Vreset reset_level 0 pulse(0 {vdd} {t0+50n} 1n 1n 2449n {row})
* CLAMP is asserted from 25 to 75 ns of each row, and through the reset state by a second source in series
Vclampreset clamp_level clamp_rows pwl(0 {vdd} {t0} {vdd} {t0+1n} 0)
Vclampctl clamp_rows 0 pulse(0 {vdd} {t0+25n} 1n 1n 49n {row})
Vdisch disch_level 0 pulse(0 {vdd} {t0+2075n} 1n 1n 24n {row})
Vsample sample_level 0 pwl(0 {vdd} {t0} {vdd} {t0+1n} 0
+ {t0+2075n} 0 {t0+2076n} {vdd} {t0+2475n} {vdd} {t0+2476n} 0
+ {t0+row+2075n} 0 {t0+row+2076n} {vdd} {t0+row+2475n} {vdd} {t0+row+2476n} 0
+ {t0+2*row+2075n} 0 {t0+2*row+2076n} {vdd} {t0+2*row+2475n} {vdd} {t0+2*row+2476n} 0)
Vidle idle_level 0 0
Vcap4p cap4p_level 0 0
Xrow0 row0_level row0 vddd 0 drive
Xrow_b0 row0_level row_b0 vddd 0 drive_b
Xrow16 row16_level row16 vddd 0 drive
Xrow_b16 row16_level row_b16 vddd 0 drive_b
Xidle idle_level row_idle vddd 0 drive
Xidle_b idle_level row_b_idle vddd 0 drive_b
Xiso iso_level iso vddd 0 drive
Xreset reset_level reset_b vddd 0 drive
Xclampctl clamp_level clamp vddd 0 drive
Xdisch disch_level disch vddd 0 drive
Xsample sample_level sample vddd 0 drive
Xcap4p cap4p_level cap4p vddd 0 drive

* Column: the drawn core and the schematic pixel under test, a seventeenth on the column's lines
* The ammeter in the COL line of pixel 16 reads the charge that it takes from the integrator. Every detector
* carries the run's current, so each row follows a row of the same current.
Xdet0 det0 detcom detector idet={idet}
Xdet1 det1 detcom detector idet={idet}
Xdet2 det2 detcom detector idet={idet}
Xdet3 det3 detcom detector idet={idet}
Xdet4 det4 detcom detector idet={idet}
Xdet5 det5 detcom detector idet={idet}
Xdet6 det6 detcom detector idet={idet}
Xdet7 det7 detcom detector idet={idet}
Xdet8 det8 detcom detector idet={idet}
Xdet9 det9 detcom detector idet={idet}
Xdet10 det10 detcom detector idet={idet}
Xdet11 det11 detcom detector idet={idet}
Xdet12 det12 detcom detector idet={idet}
Xdet13 det13 detcom detector idet={idet}
Xdet14 det14 detcom detector idet={idet}
Xdet15 det15 detcom detector idet={idet}
Xcore det0 det1 det2 det3 det4 det5 det6 det7 det8 det9 det10 det11 det12 det13 det14 det15
+ row0 row_idle row_idle row_idle row_idle row_idle row_idle row_idle
+ row_idle row_idle row_idle row_idle row_idle row_idle row_idle row_idle
+ row_b0 row_b_idle row_b_idle row_b_idle row_b_idle row_b_idle row_b_idle row_b_idle
+ row_b_idle row_b_idle row_b_idle row_b_idle row_b_idle row_b_idle row_b_idle row_b_idle
+ col dump coms comg vnw vcasc vcom sfout viso iso vrst reset_b cap4p vbp vbn vdd 0 column_core
Xdet16 det16 detcom detector idet={idet}
Xpixel16 det16 row16 row_b16 meter dump coms comg vnw vcasc vdd 0 pixel
Vmeter col meter 0
Xcds sfout pfout vclamp clamp vbp vbn vdd 0 cds
Xoutbuf pfout out disch vbn vdd 0 outbuf
Xbias ibias vbn vbp vcasc viso vdd 0 bias
Xsampler out sample hold 0 sampler

* Wires outside the drawn core, and the row lines of the schematic pixel
Cw_sfout sfout 0 10f
Cw_pfout pfout 0 10f
Cw_out out 0 40f
Cw_row16 row16 0 6f
Cw_row_b16 row_b16 0 6f

.control
set num_threads=1
save v(det0) v(det1) v(det2) v(det3) v(det4) v(det5) v(det6) v(det7) v(det8) v(det9) v(det10) v(det11) v(det12) v(det13) v(det14) v(det15) v(det16) v(vcom) i(vmeter) v(xcore.xintegrator_int) v(hold) v(sample) v(vdd)

let k = 0
foreach current @CURRENTS@
  alterparam idet={$current}n
  reset
  tran 2n 8.55u 0 10n

  * Start check: every DET within 70 mV of VCOM at t0 and moved under 0.5 mV in the 0.5 us before
  let worst_error = 0
  let worst_drift = 0
  let vcom_level = -1e3
  meas tran vcom_level find v(vcom) at=1u
  foreach node det0 det1 det2 det3 det4 det5 det6 det7 det8 det9 det10 det11 det12 det13 det14 det15 det16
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
  let start_error_mv = 1000*worst_error
  let start_drift_mv = 1000*worst_drift

  * Pixel 16 is read in the row from 3.5 us and pixel 0 in the row from 6 us: clamp release at 75 ns, integration
  * end at 2075 ns, SAMPLE fall at 2475 ns
  let half = v(vdd)[0]/2
  let charge = -1
  meas tran charge integ i(vmeter) from=3.575u to=5.575u
  * The currents that the simulation ran with, from the metered pixel's and pixel 0's detector sources
  let metered_current = @i.xdet16.idet[dc]
  let drawn_current = @i.xdet0.idet[dc]
  echo "mirror_current$&k = $&metered_current"
  echo "mirror_drawn_current$&k = $&drawn_current"
  echo "mirror_start_error_mv$&k = $&start_error_mv"
  echo "mirror_start_drift_mv$&k = $&start_drift_mv"
  echo "mirror_charge$&k = $&charge"
  let int_start = -1
  let int_end = -1
  let held = -1
  meas tran int_start find v(xcore.xintegrator_int) at=3.575u
  meas tran int_end find v(xcore.xintegrator_int) at=5.95u
  meas tran held find v(hold) when v(sample)=$&half fall=1 td=5.8u
  echo "mirror_schematic_int_start$&k = $&int_start"
  echo "mirror_schematic_int_end$&k = $&int_end"
  echo "mirror_schematic_hold$&k = $&held"
  let int_start = -1
  let int_end = -1
  let held = -1
  meas tran int_start find v(xcore.xintegrator_int) at=6.075u
  meas tran int_end find v(xcore.xintegrator_int) at=8.45u
  meas tran held find v(hold) when v(sample)=$&half fall=1 td=8.3u
  echo "mirror_drawn_int_start$&k = $&int_start"
  echo "mirror_drawn_int_end$&k = $&int_end"
  echo "mirror_drawn_hold$&k = $&held"
  let k = k + 1
end
.endc
.end
