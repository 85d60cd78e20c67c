* hd3: third harmonic of a 200 kHz tone at 0.8 Vpp differential output (stretch row hd3). Starts enabled from
* the operating point; 5 us of settling (about ten of the slowest pole's 0.51 us time constants), then two
* coherent periods (10 us) that benches/hd3_post.py resamples and transforms. The input amplitude, 0.445 V
* peak, gives 0.8 Vpp at the output at tt (the channel has -0.9 dB at 200 kHz with the source); the post prints
* the output's real swing at each corner.
.include ../spice/tournel_filter.spice
.include fixture.spice
ven en 0 {vdd}
vsig vdiff 0 sin(0 0.445 200k)
.save v(outp) v(outn)
.tran 2n 15u 0 2n
.control
run
set filetype=binary
write hd3.raw v(outp) v(outn)
.endc
.end
