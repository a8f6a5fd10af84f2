SBDI loop gain and phase margin, two-injection probe at the MP1 gate
.include fixtures.spice
.include ../circuits/pixel.spice
.include ../circuits/column_half.spice
.include ../circuits/integrator.spice
.include ../circuits/bias.spice
.param vdd=1.8 vcom=0.85 idet=50n
* Detector capacitance, swept outside CI over the supported range
.param cdet=2p

* Wiring of the amplifier output in the drawn pixel, from the core's extraction (pixel 0, alike in all sixteen)
* The pixel is a leaf and carries no wire load of its own, so each broken loop adds it here.
.subckt gate_wiring GATE DET VNW COMS
Cw_det GATE DET 6.9f
Cw_vnw GATE VNW 1.8f
Cw_coms GATE COMS 1.4f
Cw_rest GATE 0 2.8f
.ends

* Supplies and pins
Vdd vdd 0 {vdd}
Vcom vcom_src 0 {vcom}
Vrst vrst_src 0 1.4

* Column for the one-pixel loop
Ibias_a vdd ibias_a 1u
Xbias_a ibias_a vbn_a vbp_a vcasc_a viso_a vdd 0 bias
Rcom_a vcom_src vcom_a 1k
Rrst_a vrst_src vrst_a 1k
Xhalf_a vcom_a coms_a comg_a vnw_a vbp_a vbn_a vdd 0 column_half
Xint_a col_a dump_a sfout_a viso_a vdd vrst_a 0 0 vbn_a vdd 0 integrator
Cw_comg_a comg_a 0 0.3p
Cw_coms_a coms_a 0 0.1p
Cw_vnw_a vnw_a 0 0.1p
Cw_vcasc_a vcasc_a 0 0.1p
Cw_col_a col_a 0 0.1p
Cw_dump_a dump_a 0 0.1p

* Pixel 0 broken at its MP1 gate
Xdet0_a det0_a vcom_src detector idet={idet} cdet={cdet}
Xamp0_a det0_a gx0_a coms_a comg_a vnw_a 0 sbdi_amplifier
Xwire0_a gx0_a det0_a vnw_a coms_a gate_wiring
Vprobe0_a gy0_a gx0_a dc 0 ac 0
Iprobe0_a 0 gx0_a dc 0 ac 0
Xinj0_a det0_a gy0_a vdd 0 col_a dump_a vcasc_a vnw_a 0 injection_mirror

* Fifteen closed pixels on the dump
Xrest_a col_a dump_a coms_a comg_a vnw_a vcasc_a vcom_src vdd 0 unselected_pixels idet={idet} cdet={cdet}

* Column for the common-mode loop
Ibias_b vdd ibias_b 1u
Xbias_b ibias_b vbn_b vbp_b vcasc_b viso_b vdd 0 bias
Rcom_b vcom_src vcom_b 1k
Rrst_b vrst_src vrst_b 1k
Xhalf_b vcom_b coms_b comg_b vnw_b vbp_b vbn_b vdd 0 column_half
Xint_b col_b dump_b sfout_b viso_b vdd vrst_b 0 0 vbn_b vdd 0 integrator
Cw_comg_b comg_b 0 0.3p
Cw_coms_b coms_b 0 0.1p
Cw_vnw_b vnw_b 0 0.1p
Cw_vcasc_b vcasc_b 0 0.1p
Cw_col_b col_b 0 0.1p
Cw_dump_b dump_b 0 0.1p

* Sixteen pixels at 50 nA, every loop broken at its MP1 gate and driven together
Xdet0_b det0_b vcom_src detector idet=50n cdet={cdet}
Xamp0_b det0_b gx0_b coms_b comg_b vnw_b 0 sbdi_amplifier
Xwire0_b gx0_b det0_b vnw_b coms_b gate_wiring
Vprobe0_b gy0_b gx0_b dc 0 ac 0
Iprobe0_b 0 gx0_b dc 0 ac 0
Xinj0_b det0_b gy0_b vdd 0 col_b dump_b vcasc_b vnw_b 0 injection_mirror
Xdet1_b det1_b vcom_src detector idet=50n cdet={cdet}
Xamp1_b det1_b gx1_b coms_b comg_b vnw_b 0 sbdi_amplifier
Xwire1_b gx1_b det1_b vnw_b coms_b gate_wiring
Vprobe1_b gy1_b gx1_b dc 0 ac 0
Iprobe1_b 0 gx1_b dc 0 ac 0
Xinj1_b det1_b gy1_b 0 vdd col_b dump_b vcasc_b vnw_b 0 injection_mirror
Xdet2_b det2_b vcom_src detector idet=50n cdet={cdet}
Xamp2_b det2_b gx2_b coms_b comg_b vnw_b 0 sbdi_amplifier
Xwire2_b gx2_b det2_b vnw_b coms_b gate_wiring
Vprobe2_b gy2_b gx2_b dc 0 ac 0
Iprobe2_b 0 gx2_b dc 0 ac 0
Xinj2_b det2_b gy2_b 0 vdd col_b dump_b vcasc_b vnw_b 0 injection_mirror
Xdet3_b det3_b vcom_src detector idet=50n cdet={cdet}
Xamp3_b det3_b gx3_b coms_b comg_b vnw_b 0 sbdi_amplifier
Xwire3_b gx3_b det3_b vnw_b coms_b gate_wiring
Vprobe3_b gy3_b gx3_b dc 0 ac 0
Iprobe3_b 0 gx3_b dc 0 ac 0
Xinj3_b det3_b gy3_b 0 vdd col_b dump_b vcasc_b vnw_b 0 injection_mirror
Xdet4_b det4_b vcom_src detector idet=50n cdet={cdet}
Xamp4_b det4_b gx4_b coms_b comg_b vnw_b 0 sbdi_amplifier
Xwire4_b gx4_b det4_b vnw_b coms_b gate_wiring
Vprobe4_b gy4_b gx4_b dc 0 ac 0
Iprobe4_b 0 gx4_b dc 0 ac 0
Xinj4_b det4_b gy4_b 0 vdd col_b dump_b vcasc_b vnw_b 0 injection_mirror
Xdet5_b det5_b vcom_src detector idet=50n cdet={cdet}
Xamp5_b det5_b gx5_b coms_b comg_b vnw_b 0 sbdi_amplifier
Xwire5_b gx5_b det5_b vnw_b coms_b gate_wiring
Vprobe5_b gy5_b gx5_b dc 0 ac 0
Iprobe5_b 0 gx5_b dc 0 ac 0
Xinj5_b det5_b gy5_b 0 vdd col_b dump_b vcasc_b vnw_b 0 injection_mirror
Xdet6_b det6_b vcom_src detector idet=50n cdet={cdet}
Xamp6_b det6_b gx6_b coms_b comg_b vnw_b 0 sbdi_amplifier
Xwire6_b gx6_b det6_b vnw_b coms_b gate_wiring
Vprobe6_b gy6_b gx6_b dc 0 ac 0
Iprobe6_b 0 gx6_b dc 0 ac 0
Xinj6_b det6_b gy6_b 0 vdd col_b dump_b vcasc_b vnw_b 0 injection_mirror
Xdet7_b det7_b vcom_src detector idet=50n cdet={cdet}
Xamp7_b det7_b gx7_b coms_b comg_b vnw_b 0 sbdi_amplifier
Xwire7_b gx7_b det7_b vnw_b coms_b gate_wiring
Vprobe7_b gy7_b gx7_b dc 0 ac 0
Iprobe7_b 0 gx7_b dc 0 ac 0
Xinj7_b det7_b gy7_b 0 vdd col_b dump_b vcasc_b vnw_b 0 injection_mirror
Xdet8_b det8_b vcom_src detector idet=50n cdet={cdet}
Xamp8_b det8_b gx8_b coms_b comg_b vnw_b 0 sbdi_amplifier
Xwire8_b gx8_b det8_b vnw_b coms_b gate_wiring
Vprobe8_b gy8_b gx8_b dc 0 ac 0
Iprobe8_b 0 gx8_b dc 0 ac 0
Xinj8_b det8_b gy8_b 0 vdd col_b dump_b vcasc_b vnw_b 0 injection_mirror
Xdet9_b det9_b vcom_src detector idet=50n cdet={cdet}
Xamp9_b det9_b gx9_b coms_b comg_b vnw_b 0 sbdi_amplifier
Xwire9_b gx9_b det9_b vnw_b coms_b gate_wiring
Vprobe9_b gy9_b gx9_b dc 0 ac 0
Iprobe9_b 0 gx9_b dc 0 ac 0
Xinj9_b det9_b gy9_b 0 vdd col_b dump_b vcasc_b vnw_b 0 injection_mirror
Xdet10_b det10_b vcom_src detector idet=50n cdet={cdet}
Xamp10_b det10_b gx10_b coms_b comg_b vnw_b 0 sbdi_amplifier
Xwire10_b gx10_b det10_b vnw_b coms_b gate_wiring
Vprobe10_b gy10_b gx10_b dc 0 ac 0
Iprobe10_b 0 gx10_b dc 0 ac 0
Xinj10_b det10_b gy10_b 0 vdd col_b dump_b vcasc_b vnw_b 0 injection_mirror
Xdet11_b det11_b vcom_src detector idet=50n cdet={cdet}
Xamp11_b det11_b gx11_b coms_b comg_b vnw_b 0 sbdi_amplifier
Xwire11_b gx11_b det11_b vnw_b coms_b gate_wiring
Vprobe11_b gy11_b gx11_b dc 0 ac 0
Iprobe11_b 0 gx11_b dc 0 ac 0
Xinj11_b det11_b gy11_b 0 vdd col_b dump_b vcasc_b vnw_b 0 injection_mirror
Xdet12_b det12_b vcom_src detector idet=50n cdet={cdet}
Xamp12_b det12_b gx12_b coms_b comg_b vnw_b 0 sbdi_amplifier
Xwire12_b gx12_b det12_b vnw_b coms_b gate_wiring
Vprobe12_b gy12_b gx12_b dc 0 ac 0
Iprobe12_b 0 gx12_b dc 0 ac 0
Xinj12_b det12_b gy12_b 0 vdd col_b dump_b vcasc_b vnw_b 0 injection_mirror
Xdet13_b det13_b vcom_src detector idet=50n cdet={cdet}
Xamp13_b det13_b gx13_b coms_b comg_b vnw_b 0 sbdi_amplifier
Xwire13_b gx13_b det13_b vnw_b coms_b gate_wiring
Vprobe13_b gy13_b gx13_b dc 0 ac 0
Iprobe13_b 0 gx13_b dc 0 ac 0
Xinj13_b det13_b gy13_b 0 vdd col_b dump_b vcasc_b vnw_b 0 injection_mirror
Xdet14_b det14_b vcom_src detector idet=50n cdet={cdet}
Xamp14_b det14_b gx14_b coms_b comg_b vnw_b 0 sbdi_amplifier
Xwire14_b gx14_b det14_b vnw_b coms_b gate_wiring
Vprobe14_b gy14_b gx14_b dc 0 ac 0
Iprobe14_b 0 gx14_b dc 0 ac 0
Xinj14_b det14_b gy14_b 0 vdd col_b dump_b vcasc_b vnw_b 0 injection_mirror
Xdet15_b det15_b vcom_src detector idet=50n cdet={cdet}
Xamp15_b det15_b gx15_b coms_b comg_b vnw_b 0 sbdi_amplifier
Xwire15_b gx15_b det15_b vnw_b coms_b gate_wiring
Vprobe15_b gy15_b gx15_b dc 0 ac 0
Iprobe15_b 0 gx15_b dc 0 ac 0
Xinj15_b det15_b gy15_b 0 vdd col_b dump_b vcasc_b vnw_b 0 injection_mirror

.control
set num_threads=1

* 50 nA: both columns
op
print v(det0_a) v(coms_a) v(vnw_a) v(comg_a) v(gx0_a) v(xinj0_a.mirin) v(col_a) v(dump_a) v(vcasc_a)
alter @vprobe0_a[acmag]=1
alter @vprobe0_b[acmag]=1
alter @vprobe1_b[acmag]=1
alter @vprobe2_b[acmag]=1
alter @vprobe3_b[acmag]=1
alter @vprobe4_b[acmag]=1
alter @vprobe5_b[acmag]=1
alter @vprobe6_b[acmag]=1
alter @vprobe7_b[acmag]=1
alter @vprobe8_b[acmag]=1
alter @vprobe9_b[acmag]=1
alter @vprobe10_b[acmag]=1
alter @vprobe11_b[acmag]=1
alter @vprobe12_b[acmag]=1
alter @vprobe13_b[acmag]=1
alter @vprobe14_b[acmag]=1
alter @vprobe15_b[acmag]=1
ac dec 40 10 1g
alter @vprobe0_a[acmag]=0
alter @vprobe0_b[acmag]=0
alter @vprobe1_b[acmag]=0
alter @vprobe2_b[acmag]=0
alter @vprobe3_b[acmag]=0
alter @vprobe4_b[acmag]=0
alter @vprobe5_b[acmag]=0
alter @vprobe6_b[acmag]=0
alter @vprobe7_b[acmag]=0
alter @vprobe8_b[acmag]=0
alter @vprobe9_b[acmag]=0
alter @vprobe10_b[acmag]=0
alter @vprobe11_b[acmag]=0
alter @vprobe12_b[acmag]=0
alter @vprobe13_b[acmag]=0
alter @vprobe14_b[acmag]=0
alter @vprobe15_b[acmag]=0
alter @iprobe0_a[acmag]=1
alter @iprobe0_b[acmag]=1
alter @iprobe1_b[acmag]=1
alter @iprobe2_b[acmag]=1
alter @iprobe3_b[acmag]=1
alter @iprobe4_b[acmag]=1
alter @iprobe5_b[acmag]=1
alter @iprobe6_b[acmag]=1
alter @iprobe7_b[acmag]=1
alter @iprobe8_b[acmag]=1
alter @iprobe9_b[acmag]=1
alter @iprobe10_b[acmag]=1
alter @iprobe11_b[acmag]=1
alter @iprobe12_b[acmag]=1
alter @iprobe13_b[acmag]=1
alter @iprobe14_b[acmag]=1
alter @iprobe15_b[acmag]=1
ac dec 40 10 1g
let tv = -ac1.v(gx0_a)/ac1.v(gy0_a)
let ti = (1 + ac2.i(vprobe0_a))/(-ac2.i(vprobe0_a))
let t50 = (tv*ti - 1)/(tv + ti + 2)
let t50_db = db(t50)
let t50_phase = 180/pi*cph(t50)
meas ac t50_unity when t50_db=0
meas ac t50_lag find t50_phase when t50_db=0
let t50_dc = mag(t50[0])
set t50_lag = "$&t50_lag"
set t50_dc = "$&t50_dc"
let tv = -ac1.v(gx0_b)/ac1.v(gy0_b)
let ti = (1 + ac2.i(vprobe0_b))/(-ac2.i(vprobe0_b))
let tcm = (tv*ti - 1)/(tv + ti + 2)
let tcm_db = db(tcm)
let tcm_phase = 180/pi*cph(tcm)
meas ac tcm_unity when tcm_db=0
meas ac tcm_lag find tcm_phase when tcm_db=0
let tcm_dc = mag(tcm[0])
set tcm_lag = "$&tcm_lag"
set tcm_dc = "$&tcm_dc"

* 5 nA: the one-pixel loop
alterparam idet=5n
reset
op
print v(det0_a) v(gx0_a) v(xinj0_a.mirin)
alter @vprobe0_a[acmag]=1
ac dec 40 10 1g
alter @vprobe0_a[acmag]=0
alter @iprobe0_a[acmag]=1
ac dec 40 10 1g
let tv = -ac3.v(gx0_a)/ac3.v(gy0_a)
let ti = (1 + ac4.i(vprobe0_a))/(-ac4.i(vprobe0_a))
let t5 = (tv*ti - 1)/(tv + ti + 2)
let t5_db = db(t5)
let t5_phase = 180/pi*cph(t5)
meas ac t5_unity when t5_db=0
meas ac t5_lag find t5_phase when t5_db=0
let t5_dc = mag(t5[0])
set t5_lag = "$&t5_lag"
set t5_dc = "$&t5_dc"

* Figures
let loop_gain_50na = $t50_dc
let loop_gain_5na = $t5_dc
let margin_50na_deg = 180 + $t50_lag
let margin_5na_deg = 180 + $t5_lag
let phase_margin_deg = min(margin_5na_deg, margin_50na_deg)
let common_mode_deg = 180 + $tcm_lag
print loop_gain_50na loop_gain_5na margin_50na_deg margin_5na_deg
print phase_margin_deg common_mode_deg
.endc
.end
