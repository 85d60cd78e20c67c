tournel cmloop
* each integrator twice: a copy for the cm gain (1 v cm on the far end of its input resistors, cmfb closed) and a
* copy with its cmfb loop broken at cmo/cmi (1 meg closes it at dc, 1 v of ac reaches cmi through 1 f).
* cmo loses the gate load of cmi in the break, which reads the margin slightly high. the margin is counted from
* the negative-feedback phase, 180 + phase(ugf) - 2 |phase(1 khz)|, so a reversed loop reads negative; a loop with
* no unity-gain crossing has no margin and prints -180.
.include integrators.spice
vcmin cmac cm dc 0 ac 1
vbrk brk 0 dc 0 ac 1
xg1 cmac cm y1p y1n c1 c1 vdda rst rstb th0 th1 th2 th3 th4 th5 th6 vdd 0 fix_integ1
xg2 cmac cm y2p y2n c2 c2 vdda rst rstb th0 th1 th2 th3 th4 th5 th6 vdd 0 fix_integ2
xg3 cmac cm y3p y3n c3 c3 vdda rst rstb th0 th1 th2 th3 th4 th5 th6 vdd 0 fix_integ3
xl1 cm cm z1p z1n o1 i1 vdda rst rstb th0 th1 th2 th3 th4 th5 th6 vdd 0 fix_integ1
xl2 cm cm z2p z2n o2 i2 vdda rst rstb th0 th1 th2 th3 th4 th5 th6 vdd 0 fix_integ2
xl3 cm cm z3p z3n o3 i3 vdda rst rstb th0 th1 th2 th3 th4 th5 th6 vdd 0 fix_integ3
lb1 o1 i1 1meg
lb2 o2 i2 1meg
lb3 o3 i3 1meg
cb1 brk i1 1
cb2 brk i2 1
cb3 brk i3 1

.control
save v(y1p) v(y1n) v(y2p) v(y2n) v(y3p) v(y3n) v(o1) v(i1) v(o2) v(i2) v(o3) v(i3)
ac dec 50 1k 1g
let g1 = db((v(y1p)+v(y1n))/2)
let g2 = db((v(y2p)+v(y2n))/2)
let g3 = db((v(y3p)+v(y3n))/2)
let t1 = -v(o1)/v(i1)
let t2 = -v(o2)/v(i2)
let t3 = -v(o3)/v(i3)
let m1 = db(t1)
let m2 = db(t2)
let m3 = db(t3)
let p1 = 180/pi*cph(t1)
let p2 = 180/pi*cph(t2)
let p3 = 180/pi*cph(t3)
meas ac gmax1 max g1
meas ac gmax2 max g2
meas ac gmax3 max g3
* no crossing leaves ugf at 0
let ugf1 = 0
let ugf2 = 0
let ugf3 = 0
let ph1 = 0
let ph2 = 0
let ph3 = 0
meas ac ugf1 when m1=0 fall=1
meas ac ugf2 when m2=0 fall=1
meas ac ugf3 when m3=0 fall=1
meas ac ph1 find p1 at=ugf1
meas ac ph2 find p2 at=ugf2
meas ac ph3 find p3 at=ugf3
meas ac lf1 find m1 at=1k
meas ac lf2 find m2 at=1k
meas ac lf3 find m3 at=1k
meas ac pl1 find p1 at=1k
meas ac pl2 find p2 at=1k
meas ac pl3 find p3 at=1k
let cm_gain_db = gmax1
print cm_gain_db
let cm_gain_db = gmax2
print cm_gain_db
let cm_gain_db = gmax3
print cm_gain_db
let cm_pm_deg = 180 + ph1 - 2*abs(pl1)
if ugf1 eq 0
  let cm_pm_deg = -180
end
print cm_pm_deg
let cm_pm_deg = 180 + ph2 - 2*abs(pl2)
if ugf2 eq 0
  let cm_pm_deg = -180
end
print cm_pm_deg
let cm_pm_deg = 180 + ph3 - 2*abs(pl3)
if ugf3 eq 0
  let cm_pm_deg = -180
end
print cm_pm_deg
let cm_ugf1_mhz = ugf1/1e6
let cm_ugf2_mhz = ugf2/1e6
let cm_ugf3_mhz = ugf3/1e6
print cm_ugf1_mhz cm_ugf2_mhz cm_ugf3_mhz
.endc
.end
