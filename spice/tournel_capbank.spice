.subckt tournel_capbank a b th0 th1 th2 th3 th4 th5 th6 rst rstb vdd vss c=12.7p
* c is the capacitance at code 3; code k gives c 1.049^(k-3): each unit 4.9 % of the capacitance below it, so
* the mim's perimeter term at the cap-high corner and a drawn unit's rounding keep a step under the 5 % allowed
.param g = 1.049
.param cb = {c/(g*g*g)}
.param cu0 = {0.049*cb} cu1 = {cu0*g} cu2 = {cu1*g} cu3 = {cu2*g} cu4 = {cu3*g} cu5 = {cu4*g} cu6 = {cu5*g}
* mim side s gives 2 fF/um^2 (s+0.15)^2 in the kit's model
.param sb = {sqrt(cb/2e-15)-0.15}
.param s0 = {sqrt(cu0/2e-15)-0.15} s1 = {sqrt(cu1/2e-15)-0.15} s2 = {sqrt(cu2/2e-15)-0.15}
+ s3 = {sqrt(cu3/2e-15)-0.15} s4 = {sqrt(cu4/2e-15)-0.15} s5 = {sqrt(cu5/2e-15)-0.15} s6 = {sqrt(cu6/2e-15)-0.15}

* top plate first (capm, the kit's c0), bottom plate (m3) on the driven side b
xcb a b sky130_fd_pr__cap_mim_m3_1 w={sb} l={sb}  $ base, code 0
xc0 u0 b sky130_fd_pr__cap_mim_m3_1 w={s0} l={s0}
xc1 u1 b sky130_fd_pr__cap_mim_m3_1 w={s1} l={s1}
xc2 u2 b sky130_fd_pr__cap_mim_m3_1 w={s2} l={s2}
xc3 u3 b sky130_fd_pr__cap_mim_m3_1 w={s3} l={s3}
xc4 u4 b sky130_fd_pr__cap_mim_m3_1 w={s4} l={s4}
xc5 u5 b sky130_fd_pr__cap_mim_m3_1 w={s5} l={s5}
xc6 u6 b sky130_fd_pr__cap_mim_m3_1 w={s6} l={s6}

* unit switches at the virtual ground, where a lone nmos has only 0.6 v of drive at 1.62 v.
* 2/0.15 n with 6/0.35 p (the lvt pmos's shortest l): 1.5 kohm at ss_cold, 7 ns with the largest unit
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

* complements of the static trim bits, rail-to-rail inputs. hvt pull-ups: a unit that is on leaves its pfet
* off with the whole supply across, in power-down too (standard vt: 1.567 uA at code 7, ff_hot)
xin0 tb0 th0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xip0 tb0 th0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
xin1 tb1 th1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xip1 tb1 th1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
xin2 tb2 th2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xip2 tb2 th2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
xin3 tb3 th3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xip3 tb3 th3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
xin4 tb4 th4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xip4 tb4 th4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
xin5 tb5 th5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xip5 tb5 th5 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
xin6 tb6 th6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xip6 tb6 th6 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15

* reset across the bank, 4/0.15 n with 12/0.35 p: 0.6 kohm at ss_cold. it injects into a and b alike in both
* banks of an integrator, so the release step stays common mode
xnr a rst b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpr a rstb b vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends tournel_capbank
