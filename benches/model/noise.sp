Model block run: noise of the pixel path and the readout chain at one detector current after CDS, from .noise

.include "@HEADER@"
.include "@NETLIST@"
.include "@BENCHES@/fixtures.spice"
.include "@BENCHES@/noise_column.spice"

* Sparse, since the configuration's KLU stops a .noise run
.option sparse

.param vrst=1.4 vclamp=0.72 idet=@CURRENT@
* Mid-swing level of INT for the operating point
.param vint=1.15
Vint int_level 0 {vint}

* Input of the noise runs only; every figure is referred by the post-processing, not by ngspice
Vnoise noise_reference 0 dc 0 ac 1
Rnoise noise_reference 0 1k noisy=0

* Pixel path: row selected and ISO high, mid-integration
* A large inductor holds INT at its mid-swing level for the operating point and is open from 1 Hz up
* (its resonance with INT lies near 0.1 Hz), so the short-circuit noise current into INT is the voltage
* noise over INT's impedance. Another holds the open clamp's CL at VCL in the same way.
Xp 0 noise_column idet={idet} irest={idet} row=1 iso=1
Lint_p xp.xint.int int_level 1e12
Lcl_p xp.xcds.cl xp.xcds.vcl 1e12
Iprobe_p 0 xp.xint.int dc 0 ac 1

* Readout chain while the sampler is on: row closed, INT frozen, clamp open
* Every row is on the dump and ISO is low, so the COL holder keeps COL at its level as it does in the
* column. The pixel just read carries the run's current, the others the frame's mean of 27.5 nA.
Xs 0 noise_column idet={idet} irest=27.5n sample=1
Lint_s xs.xint.int int_level 1e12
Lcl_s xs.xcds.cl xs.xcds.vcl 1e12
Iprobe_s 0 xs.xint.int dc 0 ac 1

* Readout chain at the clamp instant: clamp on, sampler off
Xc 0 noise_column idet={idet} irest=27.5n clamp=1
Lint_c xc.xint.int int_level 1e12

* Each noise run writes its noise1 plot with one vector a device (pts_per_summary 1) as a binary raw file,
* since the per-device vectors of three copies run to tens of megabytes as text. The totals at INT and at the
* sampler also go to text for the datasheet's plot.
.control
set num_threads=1
set filetype=binary
op
let det_offset = v(xp.det) - v(xp.vcom)
echo "pixel DET offset from VCOM (V):" $&det_offset

noise v(xp.xint.int) vnoise dec 20 1 10g 1
setplot noise1
write pixel_noise.raw
wrdata pixel_noise.txt onoise_spectrum
noise v(xs.hold) vnoise dec 20 1 10g 1
setplot noise3
write sample_noise.raw
wrdata chain_sample.txt onoise_spectrum
noise v(xc.sfout, xc.xcds.cl) vnoise dec 20 1 10g 1
setplot noise5
write clamp_noise.raw

ac dec 20 1 10g
wrdata pixel_node.txt v(xp.xint.int)
wrdata chain_gain.txt v(xs.xint.int) v(xs.xcds.cl) v(xs.hold)
.endc

.end
