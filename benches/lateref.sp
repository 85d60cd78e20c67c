* lateref: EN rises at 100 ns but the 10 uA reference arrives only at 600 ns (design-review F7). The
* capacitors must stay shorted until the reference is present, then the channel must settle with no latch:
* the output CM within 40 mV of VCM and the differential output within 5 mV at 4 us, and the release after
* the reference (rstb crossing 0.8 V, about mid-rail at every supply).
.include ../spice/tournel_filter.spice
.include fixture.spice
.param tref = 600n
ven en 0 pulse(0 {vdd} 100n 1n 1n 1 2)
vsig vdiff 0 0
.save v(outp) v(outn) v(vcm) v(xf.xcore.rstb)
.tran 5n 4u
.control
run
meas tran t_rel when v(xf.xcore.rstb)=0.8 rise=1
let release_after_ref_us = (t_rel - 600n)*1e6
print release_after_ref_us
let ocm = (v(outp)+v(outn))/2-v(vcm)
let odm = v(outp)-v(outn)
meas tran late_cm avg ocm from=3.8u to=4u
meas tran late_dm avg odm from=3.8u to=4u
let late_cm_err_mv = abs(late_cm)*1000
let late_dm_mv = abs(late_dm)*1000
print late_cm_err_mv late_dm_mv
.endc
.end
