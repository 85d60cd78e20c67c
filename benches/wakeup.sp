* wakeup: EN rises at 100 ns (1 ns edge) with zero differential input, bias start-up included (row wakeup).
* The deck writes outp, outn, en and the capacitors' release signal rstb to wakeup.raw; benches/wakeup_post.py
* measures t_wake from EN rising until the output CM stays within 20 mV and the differential output within
* 5 mV of final, and no earlier than the release of the reset switches (second review of the plan, case 1).
.include ../spice/tournel_filter.spice
.include fixture.spice
ven en 0 pulse(0 {vdd} 100n 1n 1n 1 2)
vsig vdiff 0 0
.save v(outp) v(outn) v(en) v(xf.xcore.rstb) v(vcm)
.tran 2n 5u
.control
run
set filetype=binary
write wakeup.raw v(outp) v(outn) v(en) v(xf.xcore.rstb) v(vcm)
.endc
.end
