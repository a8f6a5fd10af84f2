Image lag: drawn pixels read after a dim and a bright row, and as the first row after a 10 us reset

.include ../circuits/column.spice
.include ../circuits/column_core.spice
.include ../circuits/pixel.spice
.include ../circuits/column_half.spice
.include ../circuits/integrator.spice
.include ../circuits/cds.spice
.include ../circuits/outbuf.spice
.include ../circuits/bias.spice
.include fixtures.spice

.param vdd=1.8 vcom=0.85 cap4p=0 vrst=1.4 vclamp=0.72

* Supplies and pin sources
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vdd}
Vcom vcom_source 0 {vcom}
Vdetcom DETCOM 0 {vcom}
Vrst vrst_source 0 {vrst}
Vclamp vclamp_source 0 {vclamp}
Vibias ibias_supply 0 {vdd}
Vcap4p cap4p_level 0 {cap4p*vdd}
Vlow low_level 0 0

* One lane: the column with its sixteen detectors, its gate drivers and the sampler
* Pixel 0 sets the lane's previous row. Pixels 1 and 15 are read at 5 nA, and the pixels that are never
* selected sit at mid-scale on the dump.
.subckt lane ROW0_IN ROW1_IN ROW15_IN RESET_B_IN CLAMP_IN ISO_IN DISCH_IN SAMPLE_IN CAP4P_IN LOW_IN HOLD
+ VCOM_SOURCE VRST_SOURCE VCLAMP_SOURCE IBIAS_SUPPLY DETCOM VDD VDDD idet0=5n
Rcom VCOM_SOURCE VCOM 1k
Rrst VRST_SOURCE VRST 1k
Rclamp VCLAMP_SOURCE VCLAMP 1k
Ibias IBIAS_SUPPLY IBIAS 1u

Xdet0 DET0 DETCOM detector idet={idet0}
Xdet1 DET1 DETCOM detector idet=5n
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
Xdet15 DET15 DETCOM detector idet=5n

Xrow0 ROW0_IN ROW0 VDDD 0 drive
Xrow_b0 ROW0_IN ROW_B0 VDDD 0 drive_b
Xrow1 ROW1_IN ROW1 VDDD 0 drive
Xrow_b1 ROW1_IN ROW_B1 VDDD 0 drive_b
Xrow15 ROW15_IN ROW15 VDDD 0 drive
Xrow_b15 ROW15_IN ROW_B15 VDDD 0 drive_b
Xrow_idle LOW_IN ROW_IDLE VDDD 0 drive
Xrow_b_idle LOW_IN ROW_B_IDLE VDDD 0 drive_b
Xreset RESET_B_IN RESET_B VDDD 0 drive
Xclamp CLAMP_IN CLAMP VDDD 0 drive
Xiso ISO_IN ISO VDDD 0 drive
Xdisch DISCH_IN DISCH VDDD 0 drive
Xsample SAMPLE_IN SAMPLE VDDD 0 drive
Xcap4p CAP4P_IN CAP4P VDDD 0 drive

Xcolumn DET0 DET1 DET2 DET3 DET4 DET5 DET6 DET7 DET8 DET9 DET10 DET11 DET12 DET13 DET14 DET15
+ ROW0 ROW1 ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE ROW15
+ ROW_B0 ROW_B1 ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE
+ ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE ROW_B15
+ VCOM VRST VCLAMP IBIAS RESET_B CLAMP ISO DISCH CAP4P OUT VDD 0 column
Xsampler OUT SAMPLE HOLD 0 sampler
.ends

* Row timing
* The sequencer's reset state lasts until t0, then four rows follow at the sequencer's timing: pixel 0 as the
* first row after the reset, pixel 15 as the end of a frame, pixel 0 again as the first row of the next frame,
* and pixel 1. Both lanes run the same rows. Lane a holds pixel 0 at 5 nA and lane b at 50 nA.
.param t0=10u row=2.5u
Vrow0 row0_in 0 pwl(0 0 {t0} 0 {t0+1n} {vdd} {t0+2075n} {vdd} {t0+2076n} 0
+ {t0+2*row} 0 {t0+2*row+1n} {vdd} {t0+2*row+2075n} {vdd} {t0+2*row+2076n} 0)
Vrow15 row15_in 0 pwl(0 0 {t0+row} 0 {t0+row+1n} {vdd} {t0+row+2075n} {vdd} {t0+row+2076n} 0)
Vrow1 row1_in 0 pwl(0 0 {t0+3*row} 0 {t0+3*row+1n} {vdd} {t0+3*row+2075n} {vdd} {t0+3*row+2076n} 0)

* Column controls; the reset state holds RESET, CLAMP and SAMPLE asserted and ISO low, as the sequencer does
* CLAMP is asserted from 25 to 75 ns of each row, and through the reset state by a second source in series
Vreset reset_b_in 0 pulse(0 {vdd} {t0+50n} 1n 1n 2449n {row})
Vclampreset clamp_in clamp_rows pwl(0 {vdd} {t0} {vdd} {t0+1n} 0)
Vclampctl clamp_rows 0 pulse(0 {vdd} {t0+25n} 1n 1n 49n {row})
Viso iso_in 0 pulse(0 {vdd} {t0} 1n 1n 2074n {row})
Vdisch disch_in 0 pulse(0 {vdd} {t0+2075n} 1n 1n 24n {row})
Vsample sample_in 0 pwl(0 {vdd} {t0} {vdd} {t0+1n} 0
+ {t0+2075n} 0 {t0+2076n} {vdd} {t0+2475n} {vdd} {t0+2476n} 0
+ {t0+row+2075n} 0 {t0+row+2076n} {vdd} {t0+row+2475n} {vdd} {t0+row+2476n} 0
+ {t0+2*row+2075n} 0 {t0+2*row+2076n} {vdd} {t0+2*row+2475n} {vdd} {t0+2*row+2476n} 0
+ {t0+3*row+2075n} 0 {t0+3*row+2076n} {vdd} {t0+3*row+2475n} {vdd} {t0+3*row+2476n} 0)

Xa row0_in row1_in row15_in reset_b_in clamp_in iso_in disch_in sample_in cap4p_level low_level hold_a
+ vcom_source vrst_source vclamp_source ibias_supply DETCOM VDD VDDD lane idet0=5n
Xb row0_in row1_in row15_in reset_b_in clamp_in iso_in disch_in sample_in cap4p_level low_level hold_b
+ vcom_source vrst_source vclamp_source ibias_supply DETCOM VDD VDDD lane idet0=50n

.control
set num_threads=1
save v(hold_a) v(hold_b) v(xa.sample) v(xa.clamp) v(xa.iso) v(xa.xcolumn.viso) v(xb.xcolumn.viso)
+ v(xa.vcom) v(xb.vcom) v(vdd)
+ v(xa.det0) v(xa.det1) v(xa.det2) v(xa.det3) v(xa.det4) v(xa.det5) v(xa.det6) v(xa.det7)
+ v(xa.det8) v(xa.det9) v(xa.det10) v(xa.det11) v(xa.det12) v(xa.det13) v(xa.det14) v(xa.det15)
+ v(xb.det0) v(xb.det1) v(xb.det2) v(xb.det3) v(xb.det4) v(xb.det5) v(xb.det6) v(xb.det7)
+ v(xb.det8) v(xb.det9) v(xb.det10) v(xb.det11) v(xb.det12) v(xb.det13) v(xb.det14) v(xb.det15)
tran 1n 20u 0 5n

* Start check: every DET within 70 mV of VCOM at the first row, and moved under 0.5 mV in the 0.5 us before
let start = 10u
let before = start - 0.5u
let worst_error = 0
let worst_drift = 0
foreach lane xa xb
  let vcom_level = 1e3
  meas tran vcom_level find v({$lane}.vcom) at=$&start
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let det_now = 1e3
    let det_before = -1e3
    meas tran det_now find v({$lane}.det$k) at=$&start
    meas tran det_before find v({$lane}.det$k) at=$&before
    if abs(det_now - vcom_level) > worst_error
      let worst_error = abs(det_now - vcom_level)
    end
    if abs(det_now - det_before) > worst_drift
      let worst_drift = abs(det_now - det_before)
    end
  end
end
let start_error_mv = 1000*worst_error
let start_drift_mv = 1000*worst_drift
print start_error_mv start_drift_mv

* Sampler readings at each SAMPLE fall: rows 0 to 3 of both lanes
let half = v(vdd)[0]/2
let reading_a = vector(4)
let reading_b = vector(4)
foreach slot 0 1 2 3
  let from = start + $slot*2.5u + 2.3u
  let held_a = -1e3
  let held_b = 1e3
  meas tran held_a find v(hold_a) when v(xa.sample)=$&half fall=1 td=$&from
  meas tran held_b find v(hold_b) when v(xa.sample)=$&half fall=1 td=$&from
  let reading_a[$slot] = held_a
  let reading_b[$slot] = held_b
  echo "reading_a$slot = $&held_a"
  echo "reading_b$slot = $&held_b"
end

* VISO at each CLAMP fall against its level just before ISO rises, worst of rows 0 to 3 in both lanes
let worst_viso = 1e3
let viso_error = 0
foreach slot 0 1 2 3
  let row_start = start + $slot*2.5u
  let edge = row_start + 20n
  foreach lane xa xb
    let viso_before = 1e3
    let viso_clamp = -1e3
    meas tran viso_before find v({$lane}.xcolumn.viso) at=$&row_start
    meas tran viso_clamp find v({$lane}.xcolumn.viso) when v(xa.clamp)=$&half fall=1 td=$&edge
    if abs(viso_clamp - viso_before) > viso_error
      let viso_error = abs(viso_clamp - viso_before)
    end
  end
end
let worst_viso = viso_error

if start_error_mv >= 70 or start_drift_mv >= 0.5
  echo "A DET is not settled near VCOM before the first integration, so no figure is printed."
else
  * Full scale: pixel 0 from 5 to 50 nA in the next frame, scaled to 0 to 50 nA
  let full_scale = (reading_a[2] - reading_b[2])*50/45
  * A 5 nA row after a 50 nA row against one after a 5 nA row
  let previous_mv = 1000*(reading_b[3] - reading_a[3])
  * The first row after the reset against the same pixel in the next frame
  let first_mv = 1000*(reading_a[0] - reading_a[2])
  let first_bright_mv = 1000*(reading_b[0] - reading_b[2])
  let worse = abs(previous_mv)
  if abs(first_mv) > worse
    let worse = abs(first_mv)
  end
  let full_scale_v = full_scale
  let previous_row_mv = previous_mv
  let first_row_mv = first_mv
  let first_row_bright_mv = first_bright_mv
  print full_scale_v previous_row_mv first_row_mv first_row_bright_mv
  if full_scale < 0.1
    echo "The full scale is under 0.1 V, so no figure is printed."
  else
    let lag_pct = 100*worse/(1000*full_scale)
    let viso_error_mv = 1000*worst_viso
    print lag_pct viso_error_mv
  end
end
.endc

.end
