Model block run: the column's transfer from INT to the sampler, INT set by the reset switch from VRST

.include "@HEADER@"
.include "@NETLIST@"
.include "@CIRCUITS@/column.spice"
.include "@BENCHES@/fixtures.spice"
.param vrst=1.4 vclamp=0.72
* Reset state until t0, then rows of 2.5 us
.param t0=1u row=2.5u

* Supplies and pins
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vdd}
Vcom vcom_source 0 {vcom}
Rcom vcom_source VCOM 1k
Vdetcom DETCOM 0 {vcom}
Vclamp vclamp_source 0 {vclamp}
Rclamp vclamp_source VCLAMP 1k
Vibias ibias_supply 0 {vdd}
Ibias ibias_supply IBIAS 1u

* INT's level in each row
* RESET_B is low for the first 50 ns of a row as usual, and again from 1.0 to 1.1 us while the VRST source sits
* at the row's level, so INT takes a step between the clamp release and the sample. ISO stays low, so Miso keeps
* COL apart from INT.
Vrst vrst_source 0 pwl(@VRST_PWL@)
Rrst vrst_source VRST 1k
Vreset reset_level 0 pwl(@RESET_PWL@)

* Column controls at the row timing; the reset state holds CLAMP and SAMPLE asserted
* CLAMP is asserted from 25 to 75 ns of each row, and through the reset state by a second source in series
Vclampreset clamp_level clamp_rows pwl(0 {vdd} {t0} {vdd} {t0+1n} 0)
Vclampctl clamp_rows 0 pulse(0 {vdd} {t0+25n} 1n 1n 49n {row})
Vdisch disch_level 0 pulse(0 {vdd} {t0+2075n} 1n 1n 24n {row})
Vsample sample_level 0 pwl(@SAMPLE_PWL@)
Vlow low_level 0 0
Xreset reset_level RESET_B VDDD 0 drive
Xclamp clamp_level CLAMP VDDD 0 drive
Xdisch disch_level DISCH VDDD 0 drive
Xsample sample_level SAMPLE VDDD 0 drive
Xiso low_level ISO VDDD 0 drive
Xcap4p low_level CAP4P VDDD 0 drive
Xidle low_level ROW_IDLE VDDD 0 drive
Xidle_b low_level ROW_B_IDLE VDDD 0 drive_b

* Detectors at the frame's mean, every row on the dump
Xdet0 DET0 DETCOM detector idet=27.5n
Xdet1 DET1 DETCOM detector idet=27.5n
Xdet2 DET2 DETCOM detector idet=27.5n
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

* Column and sampler
Xcolumn DET0 DET1 DET2 DET3 DET4 DET5 DET6 DET7 DET8 DET9 DET10 DET11 DET12 DET13 DET14 DET15
+ ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE
+ ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE
+ ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE
+ ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE
+ VCOM VRST VCLAMP IBIAS RESET_B CLAMP ISO DISCH CAP4P OUT VDD 0 column
Xsampler OUT SAMPLE HOLD 0 sampler

.control
set num_threads=1
save v(hold) v(sample) v(vcom) v(vdd) v(xcolumn.xcore.xintegrator_int) v(xcolumn.xcds.cl)
+ v(det0) v(det1) v(det2) v(det3) v(det4) v(det5) v(det6) v(det7) v(det8) v(det9) v(det10) v(det11) v(det12)
+ v(det13) v(det14) v(det15)
tran 2n @STOP@ 0 10n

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
echo "chain_start_error_mv = $&start_error_mv"
echo "chain_start_drift_mv = $&start_drift_mv"

* Each row after the lead-in: CL across the clamp release, INT at the release and at SAMPLE fall, the sampler
let half = v(vdd)[0]/2
let k = 0
while k < @ROWS@
  let begin = 1u + (k + 1)*2.5u
  let clamped = begin + 70n
  let release = begin + 75n
  let settled = begin + 500n
  let from = begin + 2.3u
  let cl_clamped = -1
  let cl_released = -1
  let int_start = -1
  let int_end = -1
  let held = -1
  meas tran cl_clamped find v(xcolumn.xcds.cl) at=$&clamped
  meas tran cl_released find v(xcolumn.xcds.cl) at=$&settled
  meas tran int_start find v(xcolumn.xcore.xintegrator_int) at=$&release
  meas tran held find v(hold) when v(sample)=$&half fall=1 td=$&from
  meas tran int_end find v(xcolumn.xcore.xintegrator_int) when v(sample)=$&half fall=1 td=$&from
  echo "chain_cl_clamped$&k = $&cl_clamped"
  echo "chain_cl_released$&k = $&cl_released"
  echo "chain_int_start$&k = $&int_start"
  echo "chain_int_end$&k = $&int_end"
  echo "chain_hold$&k = $&held"
  let k = k + 1
end
.endc
.end
