Core: four of the drawn core's pixels at 5, 50, 20 and 35 nA through the schematic chain and sampler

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
* Reset state until t0, then the lead-in row (pixel 15) and rows 0 to 3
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

* Detectors: the four read pixels in reading order, the other twelve at mid-scale
Vdetcom DETCOM 0 {vcom}
Xdet0 DET0 DETCOM detector idet=5n
Xdet1 DET1 DETCOM detector idet=50n
Xdet2 DET2 DETCOM detector idet=20n
Xdet3 DET3 DETCOM detector idet=35n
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

* Selected rows: pixel 15 leads in, then pixels 0 to 3, each for 2075 ns from its row start
Vrow15 row15_level 0 pwl(0 0 {t0} 0 {t0+1e-9} {vdd} {t0+2075e-9} {vdd} {t0+2076e-9} 0)
Vrow0 row0_level 0 pwl(0 0 {t0+row} 0 {t0+row+1e-9} {vdd} {t0+row+2075e-9} {vdd} {t0+row+2076e-9} 0)
Vrow1 row1_level 0 pwl(0 0 {t0+2*row} 0 {t0+2*row+1e-9} {vdd} {t0+2*row+2075e-9} {vdd} {t0+2*row+2076e-9} 0)
Vrow2 row2_level 0 pwl(0 0 {t0+3*row} 0 {t0+3*row+1e-9} {vdd} {t0+3*row+2075e-9} {vdd} {t0+3*row+2076e-9} 0)
Vrow3 row3_level 0 pwl(0 0 {t0+4*row} 0 {t0+4*row+1e-9} {vdd} {t0+4*row+2075e-9} {vdd} {t0+4*row+2076e-9} 0)
Xrow15 row15_level ROW15 VDDD 0 drive
Xrow_b15 row15_level ROW_B15 VDDD 0 drive_b
Xrow0 row0_level ROW0 VDDD 0 drive
Xrow_b0 row0_level ROW_B0 VDDD 0 drive_b
Xrow1 row1_level ROW1 VDDD 0 drive
Xrow_b1 row1_level ROW_B1 VDDD 0 drive_b
Xrow2 row2_level ROW2 VDDD 0 drive
Xrow_b2 row2_level ROW_B2 VDDD 0 drive_b
Xrow3 row3_level ROW3 VDDD 0 drive
Xrow_b3 row3_level ROW_B3 VDDD 0 drive_b

* Rows 4 to 14 stay on the dump line, from one driver pair
Vidle idle_level 0 0
Xidle idle_level ROW_IDLE VDDD 0 drive
Xidle_b idle_level ROW_B_IDLE VDDD 0 drive_b

* Column controls at the row timing; the reset state holds RESET, CLAMP and SAMPLE asserted and ISO low
Vreset reset_level 0 pulse(0 {vdd} {t0+50e-9} 1n 1n 2449n {row})
* CLAMP is asserted from 25 to 75 ns of each row, and through the reset state by a second source in series
Vclampreset clamp_level clamp_rows pwl(0 {vdd} {t0} {vdd} {t0+1n} 0)
Vclampctl clamp_rows 0 pulse(0 {vdd} {t0+25n} 1n 1n 49n {row})
Viso iso_level 0 pulse(0 {vdd} {t0} 1n 1n 2074n {row})
Vdisch disch_level 0 pulse(0 {vdd} {t0+2075e-9} 1n 1n 24n {row})
Vsample sample_level 0 pwl(0 {vdd} {t0} {vdd} {t0+1e-9} 0
+ {t0+2075e-9} 0 {t0+2076e-9} {vdd} {t0+2475e-9} {vdd} {t0+2476e-9} 0
+ {t0+row+2075e-9} 0 {t0+row+2076e-9} {vdd} {t0+row+2475e-9} {vdd} {t0+row+2476e-9} 0
+ {t0+2*row+2075e-9} 0 {t0+2*row+2076e-9} {vdd} {t0+2*row+2475e-9} {vdd} {t0+2*row+2476e-9} 0
+ {t0+3*row+2075e-9} 0 {t0+3*row+2076e-9} {vdd} {t0+3*row+2475e-9} {vdd} {t0+3*row+2476e-9} 0
+ {t0+4*row+2075e-9} 0 {t0+4*row+2076e-9} {vdd} {t0+4*row+2475e-9} {vdd} {t0+4*row+2476e-9} 0)
Vcap4p cap4p_level 0 {cap4p*vdd}
Xreset reset_level RESET_B VDDD 0 drive
Xclamp clamp_level CLAMP VDDD 0 drive
Xiso iso_level ISO VDDD 0 drive
Xdisch disch_level DISCH VDDD 0 drive
Xsample sample_level SAMPLE VDDD 0 drive
Xcap4p cap4p_level CAP4P VDDD 0 drive

* Column and sampler
Xcolumn DET0 DET1 DET2 DET3 DET4 DET5 DET6 DET7 DET8 DET9 DET10 DET11 DET12 DET13 DET14 DET15
+ ROW0 ROW1 ROW2 ROW3 ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE ROW15
+ ROW_B0 ROW_B1 ROW_B2 ROW_B3 ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE
+ ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE ROW_B15
+ VCOM VRST VCLAMP IBIAS RESET_B CLAMP ISO DISCH CAP4P OUT VDD 0 column
Xsampler OUT SAMPLE HOLD 0 sampler

.control
set num_threads=1
save v(hold) v(out) v(sample) v(vcom) v(vdd) v(det0) v(det1) v(det2) v(det3) v(det4) v(det5) v(det6) v(det7) v(det8)
+ v(det9) v(det10) v(det11) v(det12) v(det13) v(det14) v(det15)
tran 1n 13.6u 0 5n

* Start check: every DET within 70 mV of VCOM at the first row, and moved under 0.5 mV in the 0.5 us before
let start = 1u
let before = 0.5u
meas tran vcom_level find v(vcom) at=$&start
let worst_error = 0
let worst_drift = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let det_now = 1e3
  let det_before = -1e3
  meas tran det_now find v(det$k) at=$&start
  meas tran det_before find v(det$k) at=$&before
  if abs(det_now - vcom_level) > worst_error
    let worst_error = abs(det_now - vcom_level)
  end
  if abs(det_now - det_before) > worst_drift
    let worst_drift = abs(det_now - det_before)
  end
end
let start_error_mv = 1000*worst_error
let start_drift_mv = 1000*worst_drift
print start_error_mv start_drift_mv

if start_error_mv < 70 and start_drift_mv < 0.5
  * Pixels 0 to 3 are read in rows 1 to 4, each at its SAMPLE fall
  let half = v(vdd)[0]/2
  foreach pixel 0 1 2 3
    let from = start + ($pixel + 1)*2.5u + 2.3u
    let held = -1e3
    meas tran held find v(hold) when v(sample)=$&half fall=1 td=$&from
    let current = @i.xdet{$pixel}.idet[dc]
    echo "current$pixel = $&current"
    echo "reading$pixel = $&held"
  end
else
  echo "A DET is not settled near VCOM before the first integration, so no figure is printed."
end
.endc

.end
