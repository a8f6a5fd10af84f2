Model block run: a drawn pixel read at 5 nA after a 5 nA row and again after a 50 nA row

.include "@HEADER@"
.include "@NETLIST@"
.include "@CIRCUITS@/column.spice"
.include "@BENCHES@/fixtures.spice"
.param vrst=1.4 vclamp=0.72
* Reset state until t0, then four rows: pixel 2 at the low current as the lead-in, pixel 1 at the low current,
* pixel 0 at the high current, and pixel 1 again
.param t0=1u row=2.5u

* Supplies and pins
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vdd}
Vcom vcom_source 0 {vcom}
Rcom vcom_source VCOM 1k
Vrst vrst_source 0 {vrst}
Rrst vrst_source VRST 1k
Vclamp vclamp_source 0 {vclamp}
Rclamp vclamp_source VCLAMP 1k
Vibias ibias_supply 0 {vdd}
Ibias ibias_supply IBIAS 1u

* Detectors: the three read pixels, and the thirteen others at mid-scale on the dump
Vdetcom DETCOM 0 {vcom}
Xdet0 DET0 DETCOM detector idet=@HIGH@n
Xdet1 DET1 DETCOM detector idet=@LOW@n
Xdet2 DET2 DETCOM detector idet=@LOW@n
Xdet3 DET3 DETCOM detector idet=27.5n
Xdet4 DET4 DETCOM detector idet=27.5n
Xdet5 DET5 DETCOM detector idet=27.5n
Xdet6 DET6 DETCOM detector idet=27.5n
Xdet7 DET7 DETCOM detector idet=27.5n
Xdet8 DET8 DETCOM detector idet=27.5n
Xdet9 DET9 DETCOM detector idet=27.5n
Xdet10 DET10 DETCOM detector idet=27.5n
Xdet11 DET11 DETCOM detector idet=27.5n
Xdet12 DET12 DETCOM detector idet=27.5n
Xdet13 DET13 DETCOM detector idet=27.5n
Xdet14 DET14 DETCOM detector idet=27.5n
Xdet15 DET15 DETCOM detector idet=27.5n

* Selected rows, each for 2075 ns from its row start
Vrow2 row2_level 0 pwl(0 0 {t0} 0 {t0+1n} {vdd} {t0+2075n} {vdd} {t0+2076n} 0)
Vrow1 row1_level 0 pwl(0 0 {t0+row} 0 {t0+row+1n} {vdd} {t0+row+2075n} {vdd} {t0+row+2076n} 0
+ {t0+3*row} 0 {t0+3*row+1n} {vdd} {t0+3*row+2075n} {vdd} {t0+3*row+2076n} 0)
Vrow0 row0_level 0 pwl(0 0 {t0+2*row} 0 {t0+2*row+1n} {vdd} {t0+2*row+2075n} {vdd} {t0+2*row+2076n} 0)
Xrow0 row0_level ROW0 VDDD 0 drive
Xrow_b0 row0_level ROW_B0 VDDD 0 drive_b
Xrow1 row1_level ROW1 VDDD 0 drive
Xrow_b1 row1_level ROW_B1 VDDD 0 drive_b
Xrow2 row2_level ROW2 VDDD 0 drive
Xrow_b2 row2_level ROW_B2 VDDD 0 drive_b

* The other rows stay on the dump line, from one driver pair
Vidle idle_level 0 0
Xidle idle_level ROW_IDLE VDDD 0 drive
Xidle_b idle_level ROW_B_IDLE VDDD 0 drive_b

* Column controls at the row timing; the reset state holds RESET, CLAMP and SAMPLE asserted and ISO low
Vreset reset_level 0 pulse(0 {vdd} {t0+50n} 1n 1n 2449n {row})
* CLAMP is asserted from 25 to 75 ns of each row, and through the reset state by a second source in series
Vclampreset clamp_level clamp_rows pwl(0 {vdd} {t0} {vdd} {t0+1n} 0)
Vclampctl clamp_rows 0 pulse(0 {vdd} {t0+25n} 1n 1n 49n {row})
Viso iso_level 0 pulse(0 {vdd} {t0} 1n 1n 2074n {row})
Vdisch disch_level 0 pulse(0 {vdd} {t0+2075n} 1n 1n 24n {row})
Vsample sample_level 0 pwl(0 {vdd} {t0} {vdd} {t0+1n} 0
+ {t0+2075n} 0 {t0+2076n} {vdd} {t0+2475n} {vdd} {t0+2476n} 0
+ {t0+1*row+2075n} 0 {t0+1*row+2076n} {vdd} {t0+1*row+2475n} {vdd} {t0+1*row+2476n} 0
+ {t0+2*row+2075n} 0 {t0+2*row+2076n} {vdd} {t0+2*row+2475n} {vdd} {t0+2*row+2476n} 0
+ {t0+3*row+2075n} 0 {t0+3*row+2076n} {vdd} {t0+3*row+2475n} {vdd} {t0+3*row+2476n} 0)
Vcap4p cap4p_level 0 0
Xreset reset_level RESET_B VDDD 0 drive
Xclamp clamp_level CLAMP VDDD 0 drive
Xiso iso_level ISO VDDD 0 drive
Xdisch disch_level DISCH VDDD 0 drive
Xsample sample_level SAMPLE VDDD 0 drive
Xcap4p cap4p_level CAP4P VDDD 0 drive

* Column and sampler
Xcolumn DET0 DET1 DET2 DET3 DET4 DET5 DET6 DET7 DET8 DET9 DET10 DET11 DET12 DET13 DET14 DET15
+ ROW0 ROW1 ROW2 ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE
+ ROW_B0 ROW_B1 ROW_B2 ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE
+ VCOM VRST VCLAMP IBIAS RESET_B CLAMP ISO DISCH CAP4P OUT VDD 0 column
Xsampler OUT SAMPLE HOLD 0 sampler

.control
set num_threads=1
save v(hold) v(sample) v(vcom) v(vdd) v(row0) v(row1) v(row2) v(det0) v(det1) v(det2) v(det3) v(det4) v(det5)
+ v(det6) v(det7) v(det8) v(det9) v(det10) v(det11) v(det12) v(det13) v(det14) v(det15)
tran 2n 11u 0 10n

* Start check: every DET within 70 mV of VCOM at t0 and moved under 0.5 mV in the 0.5 us before
let worst_error = 0
let worst_drift = 0
let vcom_level = -1e3
meas tran vcom_level find v(vcom) at=1u
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let det_now = 1e3
  let det_before = -1e3
  meas tran det_now find v(det$k) at=1u
  meas tran det_before find v(det$k) at=0.5u
  if abs(det_now - vcom_level) > worst_error
    let worst_error = abs(det_now - vcom_level)
  end
  if abs(det_now - det_before) > worst_drift
    let worst_drift = abs(det_now - det_before)
  end
end
let start_error_mv = 1000*worst_error
let start_drift_mv = 1000*worst_drift
echo "previous_start_error_mv = $&start_error_mv"
echo "previous_start_drift_mv = $&start_drift_mv"

* Each row: the pixel whose row line is up mid-row, its detector's current and the reading at SAMPLE fall
let half = v(vdd)[0]/2
let slot = 0
foreach pixel 2 1 0 1
  let middle = 1u + slot*2.5u + 1u
  let from = 1u + slot*2.5u + 2.3u
  let row_level = -1
  let held = -1
  meas tran row_level find v(row$pixel) at=$&middle
  meas tran held find v(hold) when v(sample)=$&half fall=1 td=$&from
  let selected = row_level gt half
  let current = @i.xdet{$pixel}.idet[dc]
  echo "previous_pixel$&slot = $pixel"
  echo "previous_selected$&slot = $&selected"
  echo "previous_current$&slot = $&current"
  echo "previous_hold$&slot = $&held"
  let slot = slot + 1
end
.endc
.end
