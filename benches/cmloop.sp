* cmloop: each integrator's common-mode gain with its CMFB active, and its CMFB loop gain with the loop broken
* between the transimpedance output (cmo) and the CM transconductor input (cmi) (rows cm_gain and
* cm_phase_margin, one value an integrator, printed in the order 1, 2, 3).
*
* Each integrator sits in the filter's conditions: its own input resistors, loss resistor and capacitors at
* the centre code, the resistors it drives returned to VCM (they end on other integrators' virtual grounds),
* integrator 3 also with the specification's 20 kohm and 2 pF loads, and the channel's own bias and logic
* (enabled, capacitors released). Resistor lengths are those of tournel_core (tests/test_benches.py checks it).
* - gain: CM AC of 1 V on the far end of every input resistor, CMFB closed; the figure is the largest gain
*   from 1 kHz to 1 GHz
* - loop: CM input at rest; cmo -> 1 MH -> cmi closes the loop at DC only, and 1 V of AC reaches cmi through
*   1 F, so the loop gain is -v(cmo)/v(cmi); the phase margin is 180 degrees plus its phase at unity gain.
*   cmo loses the gate load of cmi in this break, which makes the margin read slightly high.
.include ../spice/tournel_integ.spice
.param code = 3
vdd vdd 0 {vdd}
vref rsup 0 {vdd}
iref rsup iref 10u
ven en 0 {vdd}
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 0
xbias iref en vcm vbn vbp ok vdd 0 tournel_bias
xctrl en ok trim0 trim1 trim2 pdb rst rstb th0 th1 th2 th3 th4 th5 th6 vdd 0 tournel_ctrl
ebuf cm 0 vcm 0 1
vcmin cmac cm dc 0 ac 1
vbrk brk 0 dc 0 ac 1

* integrator 1, gain: Rin (with the source's 500 ohm) and the resistor from y2 are its inputs
xg1 s1p s1n y1p y1n c1 c1 vbn vbp pdb rst rstb th0 th1 th2 th3 th4 th5 th6 vdd 0 tournel_integ c=12.70p rz=210
rg1sp cmac g1ip 500
rg1sn cmac g1in 500
xg1ip g1ip s1p 0 sky130_fd_pr__res_high_po w=1 l=39.88
xg1in g1in s1n 0 sky130_fd_pr__res_high_po w=1 l=39.88
xg1bp cmac s1p 0 sky130_fd_pr__res_high_po w=1 l=43.99
xg1bn cmac s1n 0 sky130_fd_pr__res_high_po w=1 l=43.99
xg1lp y1p s1p 0 sky130_fd_pr__res_high_po w=1 l=60.41
xg1ln y1n s1n 0 sky130_fd_pr__res_high_po w=1 l=60.41
xg1op y1p cm 0 sky130_fd_pr__res_high_po w=1 l=82.80
xg1on y1n cm 0 sky130_fd_pr__res_high_po w=1 l=82.80
* integrator 1, loop broken
xl1 t1p t1n z1p z1n o1 i1 vbn vbp pdb rst rstb th0 th1 th2 th3 th4 th5 th6 vdd 0 tournel_integ c=12.70p rz=210
lb1 o1 i1 1meg
cb1 brk i1 1
rl1sp cm l1ip 500
rl1sn cm l1in 500
xl1ip l1ip t1p 0 sky130_fd_pr__res_high_po w=1 l=39.88
xl1in l1in t1n 0 sky130_fd_pr__res_high_po w=1 l=39.88
xl1bp cm t1p 0 sky130_fd_pr__res_high_po w=1 l=43.99
xl1bn cm t1n 0 sky130_fd_pr__res_high_po w=1 l=43.99
xl1lp z1p t1p 0 sky130_fd_pr__res_high_po w=1 l=60.41
xl1ln z1n t1n 0 sky130_fd_pr__res_high_po w=1 l=60.41
xl1op z1p cm 0 sky130_fd_pr__res_high_po w=1 l=82.80
xl1on z1n cm 0 sky130_fd_pr__res_high_po w=1 l=82.80

* integrator 2, gain: resistors from y1 and y3 are its inputs; it drives 14.67 k and 11 k
xg2 s2p s2n y2p y2n c2 c2 vbn vbp pdb rst rstb th0 th1 th2 th3 th4 th5 th6 vdd 0 tournel_integ c=8.73p rz=305.5
xg2ap cmac s2p 0 sky130_fd_pr__res_high_po w=1 l=82.80
xg2an cmac s2n 0 sky130_fd_pr__res_high_po w=1 l=82.80
xg2bp cmac s2p 0 sky130_fd_pr__res_high_po w=1 l=110.79
xg2bn cmac s2n 0 sky130_fd_pr__res_high_po w=1 l=110.79
xg2op y2p cm 0 sky130_fd_pr__res_high_po w=1 l=43.99
xg2on y2n cm 0 sky130_fd_pr__res_high_po w=1 l=43.99
xg2qp y2p cm 0 sky130_fd_pr__res_high_po w=1 l=32.70
xg2qn y2n cm 0 sky130_fd_pr__res_high_po w=1 l=32.70
* integrator 2, loop broken
xl2 t2p t2n z2p z2n o2 i2 vbn vbp pdb rst rstb th0 th1 th2 th3 th4 th5 th6 vdd 0 tournel_integ c=8.73p rz=305.5
lb2 o2 i2 1meg
cb2 brk i2 1
xl2ap cm t2p 0 sky130_fd_pr__res_high_po w=1 l=82.80
xl2an cm t2n 0 sky130_fd_pr__res_high_po w=1 l=82.80
xl2bp cm t2p 0 sky130_fd_pr__res_high_po w=1 l=110.79
xl2bn cm t2n 0 sky130_fd_pr__res_high_po w=1 l=110.79
xl2op z2p cm 0 sky130_fd_pr__res_high_po w=1 l=43.99
xl2on z2n cm 0 sky130_fd_pr__res_high_po w=1 l=43.99
xl2qp z2p cm 0 sky130_fd_pr__res_high_po w=1 l=32.70
xl2qn z2n cm 0 sky130_fd_pr__res_high_po w=1 l=32.70

* integrator 3, gain: the resistor from y2 is its input; it drives its loss resistor, 36.36 k and the bench load
xg3 s3p s3n y3p y3n c3 c3 vbn vbp pdb rst rstb th0 th1 th2 th3 th4 th5 th6 vdd 0 tournel_integ c=12.70p rz=210
xg3ap cmac s3p 0 sky130_fd_pr__res_high_po w=1 l=32.70
xg3an cmac s3n 0 sky130_fd_pr__res_high_po w=1 l=32.70
xg3lp y3p s3p 0 sky130_fd_pr__res_high_po w=1 l=60.41
xg3ln y3n s3n 0 sky130_fd_pr__res_high_po w=1 l=60.41
xg3op y3p cm 0 sky130_fd_pr__res_high_po w=1 l=110.79
xg3on y3n cm 0 sky130_fd_pr__res_high_po w=1 l=110.79
rg3p y3p cm 20k
rg3n y3n cm 20k
cg3p y3p 0 2p
cg3n y3n 0 2p
* integrator 3, loop broken
xl3 t3p t3n z3p z3n o3 i3 vbn vbp pdb rst rstb th0 th1 th2 th3 th4 th5 th6 vdd 0 tournel_integ c=12.70p rz=210
lb3 o3 i3 1meg
cb3 brk i3 1
xl3ap cm t3p 0 sky130_fd_pr__res_high_po w=1 l=32.70
xl3an cm t3n 0 sky130_fd_pr__res_high_po w=1 l=32.70
xl3lp z3p t3p 0 sky130_fd_pr__res_high_po w=1 l=60.41
xl3ln z3n t3n 0 sky130_fd_pr__res_high_po w=1 l=60.41
xl3op z3p cm 0 sky130_fd_pr__res_high_po w=1 l=110.79
xl3on z3n cm 0 sky130_fd_pr__res_high_po w=1 l=110.79
rl3p z3p cm 20k
rl3n z3n cm 20k
cl3p z3p 0 2p
cl3n z3n 0 2p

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
meas ac ugf1 when m1=0 fall=1
meas ac ugf2 when m2=0 fall=1
meas ac ugf3 when m3=0 fall=1
meas ac ph1 find p1 at=ugf1
meas ac ph2 find p2 at=ugf2
meas ac ph3 find p3 at=ugf3
meas ac lf1 find m1 at=1k
meas ac lf2 find m2 at=1k
meas ac lf3 find m3 at=1k
let cm_gain_db = gmax1
print cm_gain_db
let cm_gain_db = gmax2
print cm_gain_db
let cm_gain_db = gmax3
print cm_gain_db
let cm_pm_deg = 180 + ph1
print cm_pm_deg
let cm_pm_deg = 180 + ph2
print cm_pm_deg
let cm_pm_deg = 180 + ph3
print cm_pm_deg
let cm_ugf1_mhz = ugf1/1e6
let cm_ugf2_mhz = ugf2/1e6
let cm_ugf3_mhz = ugf3/1e6
print cm_ugf1_mhz cm_ugf2_mhz cm_ugf3_mhz
.endc
.end
