* Noise fixture: one column from the detectors to the sampler, with its own supplies, pins, bias and drivers

* Each noise run takes its own copy, so that no device of one run reaches the output of another. The gate
* levels are the parameters (0 or 1), each driven through its own kit buffer, and the drivers are named by
* the gates they drive so that their noise is counted where it enters. The deck holds INT, and CL while the
* clamp is open, at their levels from outside, through inductors on xNAME.xint.int and xNAME.xcds.cl.
.subckt noise_column VSS idet=50n irest=27.5n row=0 iso=0 reset=0 clamp=0 disch=0 sample=0

* Supplies and pins
Vdd VDD VSS {vdd}
Vddd VDDD VSS {vdd}
Vcom vcom_source VSS {vcom}
Rcom vcom_source VCOM 1k
Vdetcom DETCOM VSS {vcom}
Vrst vrst_source VSS {vrst}
Rrst vrst_source VRST 1k
Vclamp vclamp_source VSS {vclamp}
Rclamp vclamp_source VCLAMP 1k

* Gate levels through the kit drivers
Vrow_in row_in VSS {row*vdd}
Vrow_b_in row_b_in VSS {(1-row)*vdd}
Viso_in iso_in VSS {iso*vdd}
Vreset_b_in reset_b_in VSS {(1-reset)*vdd}
Vcap4p_in cap4p_in VSS 0
Vclamp_in clamp_in VSS {clamp*vdd}
Vdisch_in disch_in VSS {disch*vdd}
Vsample_in sample_in VSS {sample*vdd}
Xdrive_row row_in ROW VDDD VSS drive
Xdrive_row_b row_b_in ROW_B VDDD VSS drive
Xdrive_iso iso_in ISO VDDD VSS drive
Xdrive_reset reset_b_in RESET_B VDDD VSS drive
Xdrive_cap4p cap4p_in CAP4P VDDD VSS drive
Xdrive_clamp clamp_in CLAMP VDDD VSS drive
Xdrive_disch disch_in DISCH VDDD VSS drive
Xdrive_sample sample_in SAMPLE VDDD VSS drive

* Bias
* The CDS stage and the output buffer take a bias block of their own. Its noise reaches the sampler past the
* clamp, while the column's bias reaches it through the first follower, ahead of the clamp, where CDS
* differences it. With one shared block the two paths could not be told apart in one .noise run.
Ibias VDD IBIAS 1u
Xbias IBIAS VBN VBP VCASC VISO VDD VSS bias
Ibias_chain VDD IBIAS_CHAIN 1u
Xbias_chain IBIAS_CHAIN VBN_CHAIN VBP_CHAIN VCASC_CHAIN VISO_CHAIN VDD VSS bias

* Pixel under test, the other fifteen, column half and integrator
Xhalf VCOM COMS COMG VNW VBP VBN VDD VSS column_half
Xdet DET DETCOM detector idet={idet}
Xpixel DET ROW ROW_B COL DUMP COMS COMG VNW VCASC VDD VSS pixel
Xrest COL DUMP COMS COMG VNW VCASC DETCOM VDD VSS unselected_pixels idet={irest}
Xint COL DUMP SFOUT VISO ISO VRST RESET_B CAP4P VBN VDD VSS integrator

* Readout chain
Xcds SFOUT PFOUT VCLAMP CLAMP VBP_CHAIN VBN_CHAIN VDD VSS cds
Xbuf PFOUT OUT DISCH VBN_CHAIN VDD VSS outbuf
Xsampler OUT SAMPLE HOLD VSS sampler

* Wire loads
Cw_col COL VSS 105f
Cw_dump DUMP VSS 105f
Cw_coms COMS VSS 100f
Cw_comg COMG VSS 100f
Cw_vnw VNW VSS 100f
Cw_sfout SFOUT VSS 10f
Cw_pfout PFOUT VSS 10f
Cw_out OUT VSS 40f
.ends
