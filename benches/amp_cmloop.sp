* tournel_amp CM loop bench: one integrator (12.7 pF outn->inp and outp->inn, 20 kohm input resistors to VCM,
* 6.7 kohm to VCM and 2.5 pF per output). Circuit 1 breaks the CMFB loop between cmo and cmi: a 1 MH inductor
* carries the DC operating point from cmo to cmi and a 1 F capacitor injects the AC test voltage into cmi, so the
* loop gain is -v(cmo)/v(cmi). Circuit 2 is the same integrator with cmo joined to cmi and a CM source at VCM into
* both input resistors: cm_gain_db is the largest CM gain from 1 kHz to 1 GHz. Prints cm_gain_db, cm_pm_deg,
* cm_ugf_mhz, cm_loop_db (loop gain at 1 kHz). Models, .param vdd and .temp come from the tool.
* replica: self-biased unit inverter at the same supply; VCM and cascode biases are ideal sources from it
vdd vdd 0 {vdd}
xrp vr vr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn vr vr 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
evcm vcm 0 vr 0 1
evbn vbn 0 vr 0 1
vbnx vbnx vbn dc 0.30
evbp vbp 0 vr 0 1
vbpx vbpx vbp dc -0.30
* integrator 1: loop broken between cmo and cmi (1 MH carries DC, 1 F injects AC into cmi)
rip inp vcm 20k
rin inn vcm 20k
cip outn inp 12.7p
cin outp inn 12.7p
rlp outp vcm 6.7k
rln outn vcm 6.7k
clp outp 0 2.5p
cln outn 0 2.5p
lbrk cmo cmi 1e6
cbrk cmi tin 1
vt tin 0 dc 0 ac 1
x1 inp inn outp outn cmo cmi vbnx vbpx vdd vdd 0 tournel_amp
* integrator 2: CMFB closed, CM source at VCM into both input resistors
vsc sc vcm dc 0 ac 1
r2p i2p sc 20k
r2n i2n sc 20k
c2p o2n i2p 12.7p
c2n o2p i2n 12.7p
r2lp o2p vcm 6.7k
r2ln o2n vcm 6.7k
c2lp o2p 0 2.5p
c2ln o2n 0 2.5p
x2 i2p i2n o2p o2n cm2 cm2 vbnx vbpx vdd vdd 0 tournel_amp
.control
save cmo cmi o2p o2n
ac dec 20 1e3 1e9
let t = -v(cmo)/v(cmi)
let tdb = db(t)
let tph = 180/pi*cph(t)
let vcmo = (v(o2p)+v(o2n))/2
let gcm = db(vcmo)
meas ac cm_loop_db find tdb at=1e3
meas ac ugf when tdb=0 fall=last
meas ac phu find tph when tdb=0 fall=last
meas ac cm_gain_db max gcm from=1e3 to=1e9
let cm_ugf_mhz = ugf/1e6
let cm_pm_deg = 180 + phu
print cm_gain_db cm_pm_deg cm_ugf_mhz cm_loop_db
.endc
.end
