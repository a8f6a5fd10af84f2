Frame: the whole column and its sequencer read sixteen detectors at the row timing

.include ../circuits/column.spice
.include ../circuits/column_core.spice
.include ../circuits/pixel.spice
.include ../circuits/column_half.spice
.include ../circuits/integrator.spice
.include ../circuits/cds.spice
.include ../circuits/outbuf.spice
.include ../circuits/bias.spice
.include fixtures.spice
.include sequencer.spice

.param vdd=1.8 vcom=0.85 cap4p=0 vrst=1.4 vclamp=0.72
* The reset is released between clock edges, so row 0 opens on the edge at 1.025 us.
.param release=1.0125u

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

* Detectors, 5 to 50 nA in 3 nA steps, low and high in turn
* Their common sits at VCOM on a source of its own, so that the VCOM pin's current is the column's alone.
Vdetcom DETCOM 0 {vcom}
Xdet0 DET0 DETCOM detector idet=5n
Xdet1 DET1 DETCOM detector idet=50n
Xdet2 DET2 DETCOM detector idet=8n
Xdet3 DET3 DETCOM detector idet=47n
Xdet4 DET4 DETCOM detector idet=11n
Xdet5 DET5 DETCOM detector idet=44n
Xdet6 DET6 DETCOM detector idet=14n
Xdet7 DET7 DETCOM detector idet=41n
Xdet8 DET8 DETCOM detector idet=17n
Xdet9 DET9 DETCOM detector idet=38n
Xdet10 DET10 DETCOM detector idet=20n
Xdet11 DET11 DETCOM detector idet=35n
Xdet12 DET12 DETCOM detector idet=23n
Xdet13 DET13 DETCOM detector idet=32n
Xdet14 DET14 DETCOM detector idet=26n
Xdet15 DET15 DETCOM detector idet=29n

* Sequencer and gate drivers
Vclk clk_source 0 pulse(0 {vdd} 0 1n 1n 11.5n 25n)
Rclk clk_source clk 1k
Vrst_n rst_n_source 0 pwl(0 0 {release} 0 {release+1n} {vdd})
Rrst_n rst_n_source rst_n 1k
Xsequencer clk rst_n ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15
+ ROW_B0 ROW_B1 ROW_B2 ROW_B3 ROW_B4 ROW_B5 ROW_B6 ROW_B7 ROW_B8 ROW_B9 ROW_B10 ROW_B11 ROW_B12 ROW_B13 ROW_B14 ROW_B15
+ RESET_B CLAMP ISO DISCH SAMPLE FRAME VDDD 0 sequencer_drive
Vcap4p cap4p_level 0 {cap4p*vdd}
Xcap4p cap4p_level CAP4P VDDD 0 drive

* Column and sampler
Xcolumn DET0 DET1 DET2 DET3 DET4 DET5 DET6 DET7 DET8 DET9 DET10 DET11 DET12 DET13 DET14 DET15
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15
+ ROW_B0 ROW_B1 ROW_B2 ROW_B3 ROW_B4 ROW_B5 ROW_B6 ROW_B7 ROW_B8 ROW_B9 ROW_B10 ROW_B11 ROW_B12 ROW_B13 ROW_B14 ROW_B15
+ VCOM VRST VCLAMP IBIAS RESET_B CLAMP ISO DISCH CAP4P OUT VDD 0 column
Xsampler OUT SAMPLE HOLD 0 sampler

.control
set num_threads=1
save v(hold) v(out) v(sample) v(row0) v(vcom) v(vdd) i(vdd) i(vddd) v(vcom_source) i(vcom) v(vrst_source) i(vrst)
+ v(vclamp_source) i(vclamp) v(ibias_supply) i(vibias) v(det0) v(det1) v(det2) v(det3) v(det4) v(det5) v(det6) v(det7) v(det8) v(det9) v(det10) v(det11) v(det12) v(det13) v(det14) v(det15)
tran 1n 43.6u 0 5n

* Start check: every DET within 70 mV of VCOM and moved under 0.5 mV over the 0.5 us before the first integration
let worst_error = 0
let worst_drift = 0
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
print start_error_mv start_drift_mv

if start_error_mv >= 70 or start_drift_mv >= 0.5
  echo "A DET is not settled near VCOM before the first integration, so no figure is printed."
else
  let half = v(vdd)[0]/2
  meas tran row_start when v(row0)=$&half rise=1

  * Row 0 is the lead-in row, so pixel 0 is read again in row 16.
  foreach pixel 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let row = $pixel
    if row = 0
      let row = 16
    end
    let from = row_start + row*2.5u + 2.3u
    let held = -1e3
    meas tran held find v(hold) when v(sample)=$&half fall=1 td=$&from
    let current = @i.xdet{$pixel}.idet[dc]
    echo "current$pixel = $&current"
    echo "reading$pixel = $&held"
  end

  * Column power over the frame's sixteen rows; the sequencer and its drivers are shown beside it
  let frame_start = row_start + 2.5u
  let frame_end = row_start + 42.5u
  let column_power = -(v(vdd)*i(vdd) + v(vcom_source)*i(vcom) + v(vrst_source)*i(vrst) + v(vclamp_source)*i(vclamp) + v(ibias_supply)*i(vibias))
  let logic_power = -v(vdd)*i(vddd)
  meas tran column_average avg column_power from=$&frame_start to=$&frame_end
  meas tran logic_average avg logic_power from=$&frame_start to=$&frame_end
  let power = column_average*1e6
  let sequencer_power = logic_average*1e6
  echo "power_uw = $&power"
  echo "sequencer_power_uw = $&sequencer_power"
  wrdata frame_wave.txt v(out) v(hold) v(sample)
end
.endc

.end
