tournel ampcm
* the drawn amplifier in one integrator with amplifier 3's load, its cmfb loop broken at cmo/cmi: 1 meg closes
* it at dc, 1 v of ac reaches cmi through 1 f; the margin is counted from the negative-feedback phase, and a loop
* with no unity-gain crossing prints -180
.include supplies.spice
.include ../spice/tournel_bias.spice
.include ../spice/tournel_rail.spice
.include ../spice/tournel_capbank.spice
ven en 0 {vdd}
xbias iref en vdda vcm iset ok vdd 0 tournel_bias
xrail iset en vdda vdd 0 tournel_rail
vhi hi 0 {vdd}
vlo lo 0 0
rip xp cm 20k
rin xn cm 20k
xcp xp bp hi hi hi lo lo lo lo lo hi vdd 0 tournel_capbank c=12.7p
xcn xn bn hi hi hi lo lo lo lo lo hi vdd 0 tournel_capbank c=12.7p
vbp outn bp 0
vbn outp bn 0
rlp outp cm 6.7k
rln outn cm 6.7k
clp outp 0 2.5p
cln outn 0 2.5p
xdut xp xn outp outn o i vdda 0 tournel_amp
lb o i 1meg
cb brk i 1
vbrk brk 0 dc 0 ac 1
.control
save v(o) v(i)
ac dec 50 1k 1g
let t = -v(o)/v(i)
let m = db(t)
let p = 180/pi*cph(t)
let ugf = 0
let ph = 0
meas ac ugf when m=0 fall=1
meas ac ph find p at=ugf
meas ac pl find p at=1k
let cm_pm_deg = 180 + ph - 2*abs(pl)
if ugf eq 0
  let cm_pm_deg = -180
end
let cm_ugf_mhz = ugf/1e6
print cm_pm_deg cm_ugf_mhz
.endc
.end
