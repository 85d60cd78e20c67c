* noise: differential output noise integrated from 10 kHz to 1 MHz (stretch row output_noise), .noise with the
* default solver (KLU breaks .noise). Enabled, at the centre code; the source's 500 ohm resistors count.
.include ../spice/tournel_filter.spice
.include fixture.spice
ven en 0 {vdd}
vsig vdiff 0 dc 0 ac 1
.noise v(outp,outn) vsig dec 50 10k 1meg
.control
run
setplot noise2
let vn_uvrms = onoise_total*1e6
print vn_uvrms
.endc
.end
