tournel bias
* the bias and logic with the rail cell; three amplifiers on vdda, each in an integrator with
* amplifier 3's load and its inputs at vcm through the bench's buffer, as in the rail bench
vdd vdd 0 {vdd}
.subckt load_integ vdda vss cm sp sn
rip sp xp 20k
rin sn xn 20k
cip outn xp 12.7p
cin outp xn 12.7p
rlp outp cm 6.7k
rln outn cm 6.7k
clp outp vss 2.5p
cln outn vss 2.5p
xa xp xn outp outn c c vdda vss tournel_amp
.ends load_integ
vmb vdd vddb 0
vref vref 0 {vdd}
* EN rises at 10 ns; it falls at 2.5 us for the power-down window (3.5 to 4 us)
ven en 0 pwl(0 0 10n 0 11n {vdd} 2.5u {vdd} 2.501u 0)
ir vref iref dc 10u
xdut iref en vddap vcm isetp ok vddb 0 tournel_bias
vis isetp iset 0
vma vdda vddap 0
xrl iset pdb vdda vdd 0 tournel_rail
ebuf cm 0 vcm 0 1
xl1 vdda 0 cm cm cm load_integ
xl2 vdda 0 cm cm cm load_integ
xl3 vdda 0 cm cm cm load_integ
xctl en ok t0 t1 t2 pdb rst rstb th0 th1 th2 th3 th4 th5 th6 vdd 0 tournel_ctrl
vt0 t0 0 {vdd}
vt1 t1 0 0
vt2 t2 0 {vdd}
* loads: the amplifiers' and the rail's pdb gates; six banks' reset switches on rst and rstb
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
save vdd en ok vcm vdda i(vis) rst rstb i(vdd) i(vmb) i(vma)
tran 0.2n 4u
let vh = v(vdd)[0]/2
meas tran ten when v(en)=$&vh rise=1
meas tran tok when v(ok)=$&vh rise=1
meas tran trst when v(rst)=$&vh fall=1
meas tran trstb when v(rstb)=$&vh rise=1
meas tran vcmf find v(vcm) at=2.4u
meas tran vddaf find v(vdda) at=2.4u
meas tran isf find i(vis) at=2.4u
* last time before EN falls that each is out of its band
let vcmbad = (abs(v(vcm)-vcmf) gt 0.01)*(time lt 2.45u)
let vddabad = (abs(v(vdda)-vddaf) gt 0.01*vddaf)*(time lt 2.45u)
let isbad = (abs(i(vis)-isf) gt 0.01*isf)*(time lt 2.45u)
meas tran tvs when vcmbad=0.5 cross=last
meas tran tvd when vddabad=0.5 cross=last
meas tran tis when isbad=0.5 cross=last
meas tran ienb avg i(vmb) from=2.0u to=2.45u
meas tran iena avg i(vma) from=2.0u to=2.45u
meas tran ipd avg i(vdd) from=3.5u to=4u
let t_ok_us = (tok-ten)*1e6
let t_vcm_us = (tvs-ten)*1e6
let t_vdda_us = (tvd-ten)*1e6
let t_iset_us = (tis-ten)*1e6
let vcm_v = vcmf
let vdda_v = vddaf
let iset_ua = isf*1e6
let ibias_ua = (abs(ienb)+abs(iena))*1e6
let ipd_na = abs(ipd)*1e9
let rst_skew_ps = (trstb-trst)*1e12
let ok_after_vcm_us = (tok-tvs)*1e6
print ok_after_vcm_us t_ok_us t_vcm_us t_vdda_us t_iset_us vcm_v vdda_v iset_ua ibias_ua ipd_na rst_skew_ps
.endc
.end
