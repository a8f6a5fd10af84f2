Readout chain settling: full-scale output steps in both directions

.include ../circuits/integrator.spice
.include ../circuits/cds.spice
.include ../circuits/outbuf.spice
.include ../circuits/bias.spice
.include fixtures.spice

.param vdd=1.8 vcom=0.85
* VCLAMP is kept low so that the sampler's NMOS switch still settles the dark level at ss_cold.
.param vrst=1.4 vclamp=0.62 ifull=500n cap4p=0

* Supplies and pin sources
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vrst vrst 0 {vrst}
Vclamp vclamp 0 {vclamp}
Vcap4p cap4p_in 0 {cap4p*vdd}

* One readout lane: bias, integrator, CDS, output buffer and sampler, with the column's wire loads
.subckt lane ISO_IN RESET_IN CLAMP_IN DISCH_IN SAMPLE_IN CAP4P_IN COL HOLD VRST_SRC VCLAMP_SRC VDD VDDD
Ibias VDD IBIAS 1u
Rrst VRST_SRC VRST 1k
Rclamp VCLAMP_SRC VCLAMP 1k

Xiso ISO_IN ISO VDDD 0 drive
Xreset RESET_IN RESET_B VDDD 0 drive_b
Xclamp CLAMP_IN CLAMP VDDD 0 drive
Xdisch DISCH_IN DISCH VDDD 0 drive
Xsample SAMPLE_IN SAMPLE VDDD 0 drive
Xcap4p CAP4P_IN CAP4P VDDD 0 drive

Xbias IBIAS VBN VBP VCASC VISO VDD 0 bias
Xint COL DUMP SFOUT VISO ISO VRST RESET_B CAP4P VBN VDD 0 integrator
Xcds SFOUT PFOUT VCLAMP CLAMP VBP VDD 0 cds
Xbuf PFOUT OUT DISCH VBN VDD 0 outbuf
Xsampler OUT SAMPLE HOLD 0 sampler

* The unselected pixels' mean current into the dump line
Idump DUMP 0 4.1u

Ccol COL 0 105f
Cdump DUMP 0 105f
Csfout SFOUT 0 10f
Cpfout PFOUT 0 10f
Cout OUT 0 40f
.ends

* Rows of 2.5 us: dark, full scale (falling step), dark (rising step)
* Lane a runs the three rows. Lane b stops after the full-scale row and holds SAMPLE 2 us longer,
* lane c does the same after the last row, so each reads the settled value of the same row.
Vrow_a iso_a 0 pwl(0 {vdd} 2075n {vdd} 2076n 0 2500n 0 2501n {vdd} 4575n {vdd} 4576n 0 5000n 0 5001n {vdd} 7075n {vdd} 7076n 0)
Vrow_b iso_b 0 pwl(0 {vdd} 2075n {vdd} 2076n 0 2500n 0 2501n {vdd} 4575n {vdd} 4576n 0)
Vreset_a reset_a 0 pwl(0 {vdd} 50n {vdd} 51n 0 2500n 0 2501n {vdd} 2550n {vdd} 2551n 0 5000n 0 5001n {vdd} 5050n {vdd} 5051n 0)
Vreset_b reset_b 0 pwl(0 {vdd} 50n {vdd} 51n 0 2500n 0 2501n {vdd} 2550n {vdd} 2551n 0)
Vclamp_a clamp_a 0 pwl(0 {vdd} 75n {vdd} 76n 0 2500n 0 2501n {vdd} 2575n {vdd} 2576n 0 5000n 0 5001n {vdd} 5075n {vdd} 5076n 0)
Vclamp_b clamp_b 0 pwl(0 {vdd} 75n {vdd} 76n 0 2500n 0 2501n {vdd} 2575n {vdd} 2576n 0)
Vdisch_a disch_a 0 pwl(0 0 2075n 0 2076n {vdd} 2100n {vdd} 2101n 0 4575n 0 4576n {vdd} 4600n {vdd} 4601n 0 7075n 0 7076n {vdd} 7100n {vdd} 7101n 0)
Vdisch_b disch_b 0 pwl(0 0 2075n 0 2076n {vdd} 2100n {vdd} 2101n 0 4575n 0 4576n {vdd} 4600n {vdd} 4601n 0)
Vsample_a sample_a 0 pwl(0 {vdd} 10n {vdd} 11n 0 2075n 0 2076n {vdd} 2475n {vdd} 2476n 0 4575n 0 4576n {vdd} 4975n {vdd} 4976n 0 7075n 0 7076n {vdd} 7475n {vdd} 7476n 0)
Vsample_b sample_b 0 pwl(0 {vdd} 10n {vdd} 11n 0 2075n 0 2076n {vdd} 2475n {vdd} 2476n 0 4575n 0 4576n {vdd} 6975n {vdd} 6976n 0)
Vsample_c sample_c 0 pwl(0 {vdd} 10n {vdd} 11n 0 2075n 0 2076n {vdd} 2475n {vdd} 2476n 0 4575n 0 4576n {vdd} 4975n {vdd} 4976n 0 7075n 0 7076n {vdd} 9475n {vdd} 9476n 0)

* Column current for a 50 nA detector through the gain of ten, in the middle row only
Icol_a col_a 0 pwl(0 0 2500n 0 2501n {ifull} 4575n {ifull} 4576n 0)
Icol_b col_b 0 pwl(0 0 2500n 0 2501n {ifull} 4575n {ifull} 4576n 0)
Icol_c col_c 0 pwl(0 0 2500n 0 2501n {ifull} 4575n {ifull} 4576n 0)

Xa iso_a reset_a clamp_a disch_a sample_a cap4p_in col_a hold_a vrst vclamp vdd vddd lane
Xb iso_b reset_b clamp_b disch_b sample_b cap4p_in col_b hold_b vrst vclamp vdd vddd lane
Xc iso_a reset_a clamp_a disch_a sample_c cap4p_in col_c hold_c vrst vclamp vdd vddd lane

.control
set num_threads=1
save v(hold_a) v(hold_b) v(hold_c) v(xa.xint.int) v(vrst)
tran 0.5n 9500n 0 2n

* There is no pixel here, so the start check is on INT at the end of the first reset instead of DET.
meas tran int_reset find v(xa.xint.int) at=49n
meas tran vrst_level find v(vrst) at=49n

* Held values 5 ns after each SAMPLE fall, when the switch is off
meas tran fall_read find v(hold_a) at=4980n
meas tran fall_settled find v(hold_b) at=6980n
meas tran rise_read find v(hold_a) at=7480n
meas tran rise_settled find v(hold_c) at=9480n

let reset_error = abs(int_reset - vrst_level)
if reset_error < 5m
  let fall_error = abs(fall_read - fall_settled)*1000
  let rise_error = abs(rise_read - rise_settled)*1000
  let worse = fall_error
  if rise_error > fall_error
    let worse = rise_error
  end
  echo "falling step error (mV):" $&fall_error
  echo "rising step error (mV):" $&rise_error
  echo "error_mv = $&worse"
else
  echo "INT is not at VRST at the end of the first reset; no figure"
end
.endc

.end
