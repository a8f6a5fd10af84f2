Settling: sampler reading of a 50 nA and a 5 nA row against the same rows held 2 us longer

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

* One lane: the column with its sixteen detectors, 5 and 50 nA in alternate rows, and the sampler
* Rows 0 to 2 are driven, and the other rows stay on the dump through a driver pair of their own.
.subckt lane ROW0_IN ROW1_IN ROW2_IN RESET_IN CLAMP_IN ISO_IN DISCH_IN SAMPLE_IN CAP4P_IN LOW_IN HOLD
+ VCOM_SOURCE VRST_SOURCE VCLAMP_SOURCE IBIAS_SUPPLY DETCOM VDD VDDD
Rcom VCOM_SOURCE VCOM 1k
Rrst VRST_SOURCE VRST 1k
Rclamp VCLAMP_SOURCE VCLAMP 1k
Ibias IBIAS_SUPPLY IBIAS 1u

Xdet0 DET0 DETCOM detector idet=5n
Xdet1 DET1 DETCOM detector idet=50n
Xdet2 DET2 DETCOM detector idet=5n
Xdet3 DET3 DETCOM detector idet=50n
Xdet4 DET4 DETCOM detector idet=5n
Xdet5 DET5 DETCOM detector idet=50n
Xdet6 DET6 DETCOM detector idet=5n
Xdet7 DET7 DETCOM detector idet=50n
Xdet8 DET8 DETCOM detector idet=5n
Xdet9 DET9 DETCOM detector idet=50n
Xdet10 DET10 DETCOM detector idet=5n
Xdet11 DET11 DETCOM detector idet=50n
Xdet12 DET12 DETCOM detector idet=5n
Xdet13 DET13 DETCOM detector idet=50n
Xdet14 DET14 DETCOM detector idet=5n
Xdet15 DET15 DETCOM detector idet=50n

Xrow0 ROW0_IN ROW0 VDDD 0 drive
Xrow_b0 ROW0_IN ROW_B0 VDDD 0 drive_b
Xrow1 ROW1_IN ROW1 VDDD 0 drive
Xrow_b1 ROW1_IN ROW_B1 VDDD 0 drive_b
Xrow2 ROW2_IN ROW2 VDDD 0 drive
Xrow_b2 ROW2_IN ROW_B2 VDDD 0 drive_b
Xrow_idle LOW_IN ROW_IDLE VDDD 0 drive
Xrow_b_idle LOW_IN ROW_B_IDLE VDDD 0 drive_b
Xreset RESET_IN RESET_B VDDD 0 drive_b
Xclamp CLAMP_IN CLAMP VDDD 0 drive
Xiso ISO_IN ISO VDDD 0 drive
Xdisch DISCH_IN DISCH VDDD 0 drive
Xsample SAMPLE_IN SAMPLE VDDD 0 drive
Xcap4p CAP4P_IN CAP4P VDDD 0 drive

Xcolumn DET0 DET1 DET2 DET3 DET4 DET5 DET6 DET7 DET8 DET9 DET10 DET11 DET12 DET13 DET14 DET15
+ ROW0 ROW1 ROW2 ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE ROW_IDLE
+ ROW_B0 ROW_B1 ROW_B2 ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE ROW_B_IDLE
+ VCOM VRST VCLAMP IBIAS RESET_B CLAMP ISO DISCH CAP4P OUT VDD 0 column
Xsampler OUT SAMPLE HOLD 0 sampler
.ends

* Row timing, sequencer reset state until 1 us
* Row 0 (5 nA) is the lead-in, and rows 1 (50 nA) and 2 (5 nA) are read. Lane a runs the three rows. Lane b
* stops after row 1 and holds SAMPLE 2 us longer, lane c does the same after row 2, so each reads the
* settled value of the same row.
Vrow0 row0_in 0 pwl(0 0 1000n 0 1001n {vdd} 3075n {vdd} 3076n 0)
Vrow1 row1_in 0 pwl(0 0 3500n 0 3501n {vdd} 5575n {vdd} 5576n 0)
Vrow2_ac row2_ac 0 pwl(0 0 6000n 0 6001n {vdd} 8075n {vdd} 8076n 0)
Vreset_ac reset_ac 0 pwl(0 {vdd} 1050n {vdd} 1051n 0 3500n 0 3501n {vdd} 3550n {vdd} 3551n 0 6000n 0 6001n {vdd} 6050n {vdd} 6051n 0)
Vreset_b reset_b 0 pwl(0 {vdd} 1050n {vdd} 1051n 0 3500n 0 3501n {vdd} 3550n {vdd} 3551n 0)
Vclamp_ac clamp_ac 0 pwl(0 {vdd} 1000n {vdd} 1001n 0 1025n 0 1026n {vdd} 1075n {vdd} 1076n 0 3525n 0 3526n {vdd} 3575n {vdd}
+ 3576n 0 6025n 0 6026n {vdd} 6075n {vdd} 6076n 0)
Vclamp_b clamp_b 0 pwl(0 {vdd} 1000n {vdd} 1001n 0 1025n 0 1026n {vdd} 1075n {vdd} 1076n 0 3525n 0 3526n {vdd} 3575n {vdd}
+ 3576n 0)
Viso_ac iso_ac 0 pwl(0 0 1000n 0 1001n {vdd} 3075n {vdd} 3076n 0 3500n 0 3501n {vdd} 5575n {vdd} 5576n 0 6000n 0 6001n {vdd} 8075n {vdd} 8076n 0)
Viso_b iso_b 0 pwl(0 0 1000n 0 1001n {vdd} 3075n {vdd} 3076n 0 3500n 0 3501n {vdd} 5575n {vdd} 5576n 0)
Vdisch_ac disch_ac 0 pwl(0 0 3075n 0 3076n {vdd} 3100n {vdd} 3101n 0 5575n 0 5576n {vdd} 5600n {vdd} 5601n 0 8075n 0 8076n {vdd} 8100n {vdd} 8101n 0)
Vdisch_b disch_b 0 pwl(0 0 3075n 0 3076n {vdd} 3100n {vdd} 3101n 0 5575n 0 5576n {vdd} 5600n {vdd} 5601n 0)
Vsample_a sample_a 0 pwl(0 {vdd} 1000n {vdd} 1001n 0 3075n 0 3076n {vdd} 3475n {vdd} 3476n 0 5575n 0 5576n {vdd} 5975n {vdd} 5976n 0 8075n 0 8076n {vdd} 8475n {vdd} 8476n 0)
Vsample_b sample_b 0 pwl(0 {vdd} 1000n {vdd} 1001n 0 3075n 0 3076n {vdd} 3475n {vdd} 3476n 0 5575n 0 5576n {vdd} 7975n {vdd} 7976n 0)
Vsample_c sample_c 0 pwl(0 {vdd} 1000n {vdd} 1001n 0 3075n 0 3076n {vdd} 3475n {vdd} 3476n 0 5575n 0 5576n {vdd} 5975n {vdd} 5976n 0 8075n 0 8076n {vdd} 10475n {vdd} 10476n 0)

Xa row0_in row1_in row2_ac reset_ac clamp_ac iso_ac disch_ac sample_a cap4p_level low_level hold_a
+ vcom_source vrst_source vclamp_source ibias_supply DETCOM VDD VDDD lane
Xb row0_in row1_in low_level reset_b clamp_b iso_b disch_b sample_b cap4p_level low_level hold_b
+ vcom_source vrst_source vclamp_source ibias_supply DETCOM VDD VDDD lane
Xc row0_in row1_in row2_ac reset_ac clamp_ac iso_ac disch_ac sample_c cap4p_level low_level hold_c
+ vcom_source vrst_source vclamp_source ibias_supply DETCOM VDD VDDD lane

.control
set num_threads=1
save v(hold_a) v(hold_b) v(hold_c) v(xa.vcom) v(xb.vcom) v(xc.vcom)
+ v(xa.det0) v(xa.det1) v(xa.det2) v(xa.det3) v(xa.det4) v(xa.det5) v(xa.det6) v(xa.det7)
+ v(xa.det8) v(xa.det9) v(xa.det10) v(xa.det11) v(xa.det12) v(xa.det13) v(xa.det14) v(xa.det15)
+ v(xb.det0) v(xb.det1) v(xb.det2) v(xb.det3) v(xb.det4) v(xb.det5) v(xb.det6) v(xb.det7)
+ v(xb.det8) v(xb.det9) v(xb.det10) v(xb.det11) v(xb.det12) v(xb.det13) v(xb.det14) v(xb.det15)
+ v(xc.det0) v(xc.det1) v(xc.det2) v(xc.det3) v(xc.det4) v(xc.det5) v(xc.det6) v(xc.det7)
+ v(xc.det8) v(xc.det9) v(xc.det10) v(xc.det11) v(xc.det12) v(xc.det13) v(xc.det14) v(xc.det15)
tran 1n 10500n 0 2n

* Start check: every DET within 70 mV of VCOM and moved under 0.5 mV over the 0.5 us before the first integration
let worst_error = 0
let worst_drift = 0
foreach lane xa xb xc
  let vcom_level = 1e3
  meas tran vcom_level find v({$lane}.vcom) at=1u
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let det_now = 1e3
    let det_before = -1e3
    meas tran det_now find v({$lane}.det$k) at=1u
    meas tran det_before find v({$lane}.det$k) at=0.5u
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

* Held values 5 ns after each SAMPLE fall, when the switch is off
let read50 = -1
let settled50 = 1
let read5 = -1
let settled5 = 1
let empty50 = 1
let empty5 = 1
meas tran read50 find v(hold_a) at=5980n
meas tran settled50 find v(hold_b) at=7980n
meas tran read5 find v(hold_a) at=8480n
meas tran settled5 find v(hold_c) at=10480n

* Discharged level of each row read, the sampler's lowest point after DISCH rises
meas tran empty50 min v(hold_a) from=5575n to=5975n
meas tran empty5 min v(hold_a) from=8075n to=8475n
let step50_v = read50 - empty50
let step5_v = read5 - empty5
print step50_v step5_v
let largest_step = step50_v
if step5_v > step50_v
  let largest_step = step5_v
end

if start_error_mv >= 70 or start_drift_mv >= 0.5
  echo "A DET is not settled near VCOM before the first integration, so no figure is printed."
else
  if largest_step < 0.5
    echo "The sampler moved less than 0.5 V from its discharged level, so no figure is printed."
  else
    let error50 = abs(read50 - settled50)*1000
    let error5 = abs(read5 - settled5)*1000
    let worse = error50
    if error5 > error50
      let worse = error5
    end
    echo "50 nA row error (mV):" $&error50
    echo "5 nA row error (mV):" $&error5
    echo "error_mv = $&worse"
  end
end
.endc

.end
