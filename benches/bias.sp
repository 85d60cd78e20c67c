* Tournel bias and control bench: wake-up, levels, enabled current, power-down current, reset-edge skew
* Models, .param vdd and .temp come from the sign-off tool (and tournel_bias, tournel_ctrl, the sc_hd cells).
* Supplies: vdd feeds both blocks; vmb (0 V) measures the bias alone; vref is the bench's own supply for the
* 10 uA reference, so its current is in no figure.
vdd vdd 0 {vdd}
vmb vdd vddb 0
vref vref 0 {vdd}
ir vref iref dc 10u
* EN rises at 10 ns with a 1 ns edge; it falls again at 2.5 us for the power-down window (3.5 to 4 us)
ven en 0 pwl(0 0 10n 0 11n {vdd} 2.5u {vdd} 2.501u 0)
xdut iref en vcm vbn vbp ok vddb 0 tournel_bias
xctl en ok t0 t1 t2 pdb rst rstb th0 th1 th2 th3 th4 th5 th6 vdd 0 tournel_ctrl
* trim code 5 on the static pins
vt0 t0 0 {vdd}
vt1 t1 0 0
vt2 t2 0 {vdd}
* loads: three amplifiers' footer gates and the bias on pdb; six banks' reset switches on rst and rstb
cpdb pdb 0 3p
crst rst 0 1p
crstb rstb 0 1p
cth0 th0 0 20f
cth1 th1 0 20f
cth2 th2 0 20f
cth3 th3 0 20f
cth4 th4 0 20f
cth5 th5 0 20f
cth6 th6 0 20f
.control
save vdd en ok vcm vbn vbp rst rstb i(vdd) i(vmb)
tran 0.2n 4u
let vh = v(vdd)[0]/2
meas tran ten when v(en)=$&vh rise=1 > /dev/null
meas tran tok when v(ok)=$&vh rise=1 > /dev/null
meas tran trst when v(rst)=$&vh fall=1 > /dev/null
meas tran trstb when v(rstb)=$&vh rise=1 > /dev/null
meas tran vcmf find v(vcm) at=2.4u > /dev/null
meas tran vbnf find v(vbn) at=2.4u > /dev/null
meas tran vbpf find v(vbp) at=2.4u > /dev/null
* last time before EN falls that VCM is more than 10 mV from its final value
let vcmbad = (abs(v(vcm)-vcmf) gt 0.01)*(time lt 2.45u)
meas tran tvs when vcmbad=0.5 cross=last > /dev/null
meas tran ien avg i(vmb) from=2.0u to=2.45u > /dev/null
meas tran ipd avg i(vdd) from=3.5u to=4u > /dev/null
let t_ok_us = (tok-ten)*1e6
let t_vcm_us = (tvs-ten)*1e6
let vcm_v = vcmf
let vbn_v = vbnf
let vbp_v = vbpf
let ibias_ua = abs(ien)*1e6
let ipd_na = abs(ipd)*1e9
* release skew: rstb rising minus rst falling, both at mid-rail, 1 pF each
let rst_skew_ps = (trstb-trst)*1e12
print t_ok_us t_vcm_us vcm_v vbn_v vbp_v ibias_ua ipd_na rst_skew_ps
.endc
.end
