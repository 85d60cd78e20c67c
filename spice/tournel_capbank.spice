* tournel_capbank: one integrating capacitor of Tournel with its static 3-bit trim and its reset switch.
*
* a     virtual-ground side (the amplifier's summing node); the trim switches sit here, where the swing is
*       smallest, so their on-resistance barely varies with the signal
* b     output side (the amplifier's output, through the integrator's phase-lead resistor)
* th0..th6  thermometer trim, high = unit connected (decoded from trim2..0 by tournel_ctrl)
* rst/rstb  reset: rst high (rstb low) shorts a to b, so the capacitor holds no charge in power-down and the
*       integrator starts from zero state at release
* c     the capacitance at the centre code 3 (farads)
*
* Trim law (design notes, "Trim"): steps between codes of 5, 5, 3, 3, 3, 5, 5 % (3 % about the centre code, 5 %
* at the ends, at most 5 % a step as the specification asks), so C(code)/C(3) is
*   0.8806 0.9246 0.9709 1 1.0300 1.0609 1.1139 1.1696   for codes 0..7,
* a span of x1.328. The base plate is 0.8806 c and unit k (switched by th_k) adds the step from code k to k+1.
* A MIM of w x l um gives 2 fF/um^2 * (w+0.15)(l+0.15) in the kit's model, so each plate is drawn square with
* side sqrt(C/2f) - 0.15 um.
.subckt tournel_capbank a b th0 th1 th2 th3 th4 th5 th6 rst rstb vdd vss c=12.7p
.param cb = {0.8806*c}
.param cu0 = {0.0440*c} cu1 = {0.0463*c} cu2 = {0.0291*c} cu3 = {0.0300*c}
+ cu4 = {0.0309*c} cu5 = {0.0530*c} cu6 = {0.0557*c}
.param sb = {sqrt(cb/2e-15)-0.15}
.param s0 = {sqrt(cu0/2e-15)-0.15} s1 = {sqrt(cu1/2e-15)-0.15} s2 = {sqrt(cu2/2e-15)-0.15}
+ s3 = {sqrt(cu3/2e-15)-0.15} s4 = {sqrt(cu4/2e-15)-0.15} s5 = {sqrt(cu5/2e-15)-0.15} s6 = {sqrt(cu6/2e-15)-0.15}

* base capacitor: top plate (c0) on the output side b, so the bottom plate's parasitic loads the driven node
xcb b a sky130_fd_pr__cap_mim_m3_1 w={sb} l={sb}

* trim units: each unit's top plate on b, its bottom plate u_k switched to a by a transmission gate
xc0 b u0 sky130_fd_pr__cap_mim_m3_1 w={s0} l={s0}
xc1 b u1 sky130_fd_pr__cap_mim_m3_1 w={s1} l={s1}
xc2 b u2 sky130_fd_pr__cap_mim_m3_1 w={s2} l={s2}
xc3 b u3 sky130_fd_pr__cap_mim_m3_1 w={s3} l={s3}
xc4 b u4 sky130_fd_pr__cap_mim_m3_1 w={s4} l={s4}
xc5 b u5 sky130_fd_pr__cap_mim_m3_1 w={s5} l={s5}
xc6 b u6 sky130_fd_pr__cap_mim_m3_1 w={s6} l={s6}

* Unit switches: LVT transmission gates at the virtual ground (about VCM, 0.7 to 1.0 V), where a lone NMOS
* has only 0.6 V of drive at 1.62 V. 2/0.15 N with 6/0.35 P (the LVT PMOS's shortest L) is about 1.5 kohm at ss_cold: with the largest
* unit (0.71 pF at c = 12.7 pF) that is a 7 ns time constant, 0.04 rad at 1 MHz on 5 % of the capacitance,
* well under 1 % of the step (architecture: switch R <= 1 % of the step).
xn0 u0 th0 a vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp0 u0 tb0 a vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn1 u1 th1 a vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 u1 tb1 a vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn2 u2 th2 a vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 u2 tb2 a vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn3 u3 th3 a vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3 u3 tb3 a vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn4 u4 th4 a vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp4 u4 tb4 a vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn5 u5 th5 a vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp5 u5 tb5 a vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn6 u6 th6 a vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp6 u6 tb6 a vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Local complements of the static trim bits: standard-Vt minimum inverters (rail-to-rail inputs, so the
* high threshold costs nothing but leakage, which it cuts at ff_hot in power-down).
xin0 tb0 th0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xip0 tb0 th0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xin1 tb1 th1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xip1 tb1 th1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xin2 tb2 th2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xip2 tb2 th2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xin3 tb3 th3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xip3 tb3 th3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xin4 tb4 th4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xip4 tb4 th4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xin5 tb5 th5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xip5 tb5 th5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xin6 tb6 th6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xip6 tb6 th6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* Reset switch across the whole bank: LVT transmission gate, 4/0.15 N with 12/0.35 P, about 0.6 kohm at
* ss_cold, so the amplifier in unity feedback settles the reset node in a few ns. Its two halves inject
* charge into a and b equally in both banks of an integrator, which keeps the release step common-mode.
xnr a rst b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpr a rstb b vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends tournel_capbank
