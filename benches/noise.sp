Noise: input-referred noise of the pixel path and the readout chain at 50 nA, an estimate from .noise

.include ../circuits/pixel.spice
.include ../circuits/column_half.spice
.include ../circuits/integrator.spice
.include ../circuits/cds.spice
.include ../circuits/outbuf.spice
.include ../circuits/bias.spice
.include fixtures.spice

.param vdd=1.8 vcom=0.85 vrst=1.4 vclamp=0.72
* Mid-swing level of INT for the operating point
.param vint=1.15

* Supplies and pins
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vdd}
Vcom vcom_source 0 {vcom}
Rcom vcom_source VCOM 1k
Vdetcom DETCOM 0 {vcom}
Vrst vrst_source 0 {vrst}
Rrst vrst_source VRST 1k
Vclamp vclamp_source 0 {vclamp}
Rclamp vclamp_source VCLAMP 1k
Vint int_level 0 {vint}

* Input of the noise runs only; every figure is referred by the post-processing, not by ngspice
Vnoise noise_reference 0 dc 0 ac 1
Rnoise noise_reference 0 1k noisy=0

* Static gate levels through the kit drivers
Vhigh high 0 {vdd}
Vlow low 0 0
Xon high ON VDDD 0 drive
Xoff low OFF VDDD 0 drive

* Pixel path: the selected pixel, fifteen unselected ones, column half and integrator, mid-integration
* A large inductor holds INT at its mid-swing level for the operating point and is open from 1 Hz up
* (its resonance with INT lies near 0.1 Hz), so the short-circuit noise current into INT is the voltage
* noise over INT's impedance.
Ibias_p VDD IBIAS_P 1u
Xbias_p IBIAS_P VBN_P VBP_P VCASC_P VISO_P VDD 0 bias
Xhalf VCOM COMS COMG VNW VBP_P VBN_P VDD 0 column_half
Xdet DET DETCOM detector idet=50n
Xpixel DET ON OFF COL DUMP COMS COMG VNW VCASC_P VDD 0 pixel
Xrest COL DUMP COMS COMG VNW VCASC_P DETCOM VDD 0 unselected_pixels idet=50n
Xint_p COL DUMP SFOUT_P VISO_P ON VRST ON OFF VBN_P VDD 0 integrator
Lint_p xint_p.int int_level 1e12
Iprobe_p 0 xint_p.int dc 0 ac 1
Cw_col COL 0 105f
Cw_dump DUMP 0 105f
Cw_coms COMS 0 100f
Cw_comg COMG 0 100f
Cw_vnw VNW 0 100f

* Readout chain while the sampler is on: row closed, INT frozen, clamp open
* Every row is on the dump and ISO is low, so the COL holder keeps COL_S at its level as it does in the
* column. The pixel just read carries 50 nA, the others the frame's mean of 27.5 nA.
Ibias_s VDD IBIAS_S 1u
Xbias_s IBIAS_S VBN_S VBP_S VCASC_S VISO_S VDD 0 bias
Xhalf_s VCOM COMS_S COMG_S VNW_S VBP_S VBN_S VDD 0 column_half
Xdet_s DET_S DETCOM detector idet=50n
Xpixel_s DET_S OFF ON COL_S DUMP_S COMS_S COMG_S VNW_S VCASC_S VDD 0 pixel
Xrest_s COL_S DUMP_S COMS_S COMG_S VNW_S VCASC_S DETCOM VDD 0 unselected_pixels idet=27.5n
Xint_s COL_S DUMP_S SFOUT_S VISO_S OFF VRST ON OFF VBN_S VDD 0 integrator
Lint_s xint_s.int int_level 1e12
Iprobe_s 0 xint_s.int dc 0 ac 1
Xcds_s SFOUT_S PFOUT_S VCLAMP OFF VBP_S VBN_S VDD 0 cds
Lcl_s xcds_s.cl xcds_s.vcl 1e12
Xbuf_s PFOUT_S OUT_S OFF VBN_S VDD 0 outbuf
Xsampler_s OUT_S ON HOLD_S 0 sampler
Cw_col_s COL_S 0 105f
Cw_dump_s DUMP_S 0 105f
Cw_coms_s COMS_S 0 100f
Cw_comg_s COMG_S 0 100f
Cw_vnw_s VNW_S 0 100f
Cw_sfout_s SFOUT_S 0 10f
Cw_pfout_s PFOUT_S 0 10f
Cw_out_s OUT_S 0 40f

* Readout chain while the clamp is on: its switch, the clamp level and the first follower's noise stay on
* the clamp capacitor
Ibias_c VDD IBIAS_C 1u
Xbias_c IBIAS_C VBN_C VBP_C VCASC_C VISO_C VDD 0 bias
Xhalf_c VCOM COMS_C COMG_C VNW_C VBP_C VBN_C VDD 0 column_half
Xdet_c DET_C DETCOM detector idet=50n
Xpixel_c DET_C OFF ON COL_C DUMP_C COMS_C COMG_C VNW_C VCASC_C VDD 0 pixel
Xrest_c COL_C DUMP_C COMS_C COMG_C VNW_C VCASC_C DETCOM VDD 0 unselected_pixels idet=27.5n
Xint_c COL_C DUMP_C SFOUT_C VISO_C OFF VRST ON OFF VBN_C VDD 0 integrator
Lint_c xint_c.int int_level 1e12
Xcds_c SFOUT_C PFOUT_C VCLAMP ON VBP_C VBN_C VDD 0 cds
Xbuf_c PFOUT_C OUT_C OFF VBN_C VDD 0 outbuf
Xsampler_c OUT_C OFF HOLD_C 0 sampler
Cw_col_c COL_C 0 105f
Cw_dump_c DUMP_C 0 105f
Cw_coms_c COMS_C 0 100f
Cw_comg_c COMG_C 0 100f
Cw_vnw_c VNW_C 0 100f
Cw_sfout_c SFOUT_C 0 10f
Cw_pfout_c PFOUT_C 0 10f
Cw_out_c OUT_C 0 40f

.control
set num_threads=1
op
let det_offset = v(det) - v(vcom)
echo "pixel DET offset at 50 nA (V):" $&det_offset

noise v(xint_p.int) vnoise dec 20 1 10g
wrdata pixel_noise.txt noise1.onoise_spectrum
noise v(hold_s) vnoise dec 20 1 10g
wrdata chain_sample.txt noise3.onoise_spectrum
noise v(xcds_c.cl) vnoise dec 20 1 10g
wrdata chain_clamp.txt noise5.onoise_spectrum

ac dec 20 1 10g
wrdata pixel_node.txt v(xint_p.int)
wrdata chain_gain.txt v(xint_s.int) v(xcds_s.cl) v(hold_s)
.endc

.end
