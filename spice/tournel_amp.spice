.subckt tournel_amp_unit in out vdda vss
xp out in vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tournel_amp_unit
.subckt tournel_amp_unitx2 in out vdda vss
xp out in vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=1.58 ps=3.16
.ends tournel_amp_unitx2
.subckt tournel_amp_l1 in out vdda vss
xp out in vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2.8 l=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends tournel_amp_l1
.subckt tournel_amp_l1x2 in out vdda vss
xp out in vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5.6 l=1 nf=2 ad=0.812 as=1.624 pd=3.38 ps=6.76
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=2 ad=0.145 as=0.29 pd=1.08 ps=2.16
.ends tournel_amp_l1x2
.subckt tournel_amp_l2 in out vdda vss
xp out in vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2.9 l=2 ad=0.841 as=0.841 pd=6.38 ps=6.38
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tournel_amp_l2
.subckt tournel_amp_l2x2 in out vdda vss
xp out in vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5.8 l=2 nf=2 ad=0.841 as=1.682 pd=3.48 ps=6.96
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=2 nf=2 ad=0.1218 as=0.2436 pd=1 ps=2
.ends tournel_amp_l2x2
.subckt tournel_amp_l8 in out vdda vss
xp out in vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3.4 l=8 ad=0.986 as=0.986 pd=7.38 ps=7.38
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tournel_amp_l8
.subckt tournel_amp inp inn outp outn cmo cmi vdda vss
xi1a0 inp v1a vdda vss tournel_amp_l1x2 $ input: ten l = 1 fingers, area against offset and flicker; common centroid with xi1b
xi1a1 inp v1a vdda vss tournel_amp_l1x2
xi1a2 inp v1a vdda vss tournel_amp_l1x2
xi1a3 inp v1a vdda vss tournel_amp_l1x2
xi1a4 inp v1a vdda vss tournel_amp_l1x2
xd1a0 v1a v1a vdda vss tournel_amp_l1x2 $ stage-1 loads: 11 diode and 10 cross l1 fingers with one l = 2 diode (xm1a) against 10 input fingers keep the cm gain below 0.5
xd1a1 v1a v1a vdda vss tournel_amp_l1x2
xd1a2 v1a v1a vdda vss tournel_amp_l1x2
xd1a3 v1a v1a vdda vss tournel_amp_l1x2
xd1a4 v1a v1a vdda vss tournel_amp_l1x2
xd1a5 v1a v1a vdda vss tournel_amp_l1
xm1a0 v1a v1a vdda vss tournel_amp_l2 $ latch margin: one l1 and one l2 diode over the cross cells; the l2 buys 2 db at 85 c
xc1a0 v1b v1a vdda vss tournel_amp_l1x2
xc1a1 v1b v1a vdda vss tournel_amp_l1x2
xc1a2 v1b v1a vdda vss tournel_amp_l1x2
xc1a3 v1b v1a vdda vss tournel_amp_l1x2
xc1a4 v1b v1a vdda vss tournel_amp_l1x2
xi2a0 v1a v2a vdda vss tournel_amp_l1 $ gain stage: two l1 cells, small so that v2 stays light against xcfa
xi2a1 v1a v2a vdda vss tournel_amp_l1
xd2a0 v2a v2a vdda vss tournel_amp_l2x2 $ stage-2 loads: 8 diode and 8 cross l = 2 fingers
xd2a1 v2a v2a vdda vss tournel_amp_l2x2
xd2a2 v2a v2a vdda vss tournel_amp_l2x2
xd2a3 v2a v2a vdda vss tournel_amp_l2x2
xm2a0 v2a v2a vdda vss tournel_amp_l8 $ latch margin: one l = 8 diode, the stage's gain at fs_hot
xc2a0 v2b v2a vdda vss tournel_amp_l2x2
xc2a1 v2b v2a vdda vss tournel_amp_l2x2
xc2a2 v2b v2a vdda vss tournel_amp_l2x2
xc2a3 v2b v2a vdda vss tournel_amp_l2x2
xi3a0 v2a outn vdda vss tournel_amp_unitx2 $ output: eighteen unit fingers, the dm loop crosses at 39 mhz at ff_hot (drawn)
xi3a1 v2a outn vdda vss tournel_amp_unitx2
xi3a2 v2a outn vdda vss tournel_amp_unitx2
xi3a3 v2a outn vdda vss tournel_amp_unitx2
xi3a4 v2a outn vdda vss tournel_amp_unitx2
xi3a5 v2a outn vdda vss tournel_amp_unitx2
xi3a6 v2a outn vdda vss tournel_amp_unitx2
xi3a7 v2a outn vdda vss tournel_amp_unitx2
xi3a8 v2a outn vdda vss tournel_amp_unitx2
xx3a0 outp outn vdda vss tournel_amp_unit $ output cross: a unit and an l1 cell take part of the load's conductance back
xy3a0 outp outn vdda vss tournel_amp_l1
xcfa v2a inp sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pf feedforward; bottom plate on the input, the lower-impedance node
xdta0 outn cmd vdda vss tournel_amp_unit $ detectors, two cells a side in common centroid
xdta1 outn cmd vdda vss tournel_amp_unit
xtca0 cmi outn vdda vss tournel_amp_unit $ one cm transconductor cell a side
xi1b0 inn v1b vdda vss tournel_amp_l1x2
xi1b1 inn v1b vdda vss tournel_amp_l1x2
xi1b2 inn v1b vdda vss tournel_amp_l1x2
xi1b3 inn v1b vdda vss tournel_amp_l1x2
xi1b4 inn v1b vdda vss tournel_amp_l1x2
xd1b0 v1b v1b vdda vss tournel_amp_l1x2
xd1b1 v1b v1b vdda vss tournel_amp_l1x2
xd1b2 v1b v1b vdda vss tournel_amp_l1x2
xd1b3 v1b v1b vdda vss tournel_amp_l1x2
xd1b4 v1b v1b vdda vss tournel_amp_l1x2
xd1b5 v1b v1b vdda vss tournel_amp_l1
xm1b0 v1b v1b vdda vss tournel_amp_l2
xc1b0 v1a v1b vdda vss tournel_amp_l1x2
xc1b1 v1a v1b vdda vss tournel_amp_l1x2
xc1b2 v1a v1b vdda vss tournel_amp_l1x2
xc1b3 v1a v1b vdda vss tournel_amp_l1x2
xc1b4 v1a v1b vdda vss tournel_amp_l1x2
xi2b0 v1b v2b vdda vss tournel_amp_l1
xi2b1 v1b v2b vdda vss tournel_amp_l1
xd2b0 v2b v2b vdda vss tournel_amp_l2x2
xd2b1 v2b v2b vdda vss tournel_amp_l2x2
xd2b2 v2b v2b vdda vss tournel_amp_l2x2
xd2b3 v2b v2b vdda vss tournel_amp_l2x2
xm2b0 v2b v2b vdda vss tournel_amp_l8
xc2b0 v2a v2b vdda vss tournel_amp_l2x2
xc2b1 v2a v2b vdda vss tournel_amp_l2x2
xc2b2 v2a v2b vdda vss tournel_amp_l2x2
xc2b3 v2a v2b vdda vss tournel_amp_l2x2
xi3b0 v2b outp vdda vss tournel_amp_unitx2
xi3b1 v2b outp vdda vss tournel_amp_unitx2
xi3b2 v2b outp vdda vss tournel_amp_unitx2
xi3b3 v2b outp vdda vss tournel_amp_unitx2
xi3b4 v2b outp vdda vss tournel_amp_unitx2
xi3b5 v2b outp vdda vss tournel_amp_unitx2
xi3b6 v2b outp vdda vss tournel_amp_unitx2
xi3b7 v2b outp vdda vss tournel_amp_unitx2
xi3b8 v2b outp vdda vss tournel_amp_unitx2
xx3b0 outn outp vdda vss tournel_amp_unit
xy3b0 outn outp vdda vss tournel_amp_l1
xcfb v2b inn sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdtb0 outp cmd vdda vss tournel_amp_unit
xdtb1 outp cmd vdda vss tournel_amp_unit
xtcb0 cmi outp vdda vss tournel_amp_unit
xti0 cmd cmo vdda vss tournel_amp_unit $ five cells: the transimpedance stage fast against the cm loop's crossing
xti1 cmd cmo vdda vss tournel_amp_unit
xti2 cmd cmo vdda vss tournel_amp_unit
xti3 cmd cmo vdda vss tournel_amp_unit
xti4 cmd cmo vdda vss tournel_amp_unit
xrfn0 cmo vdda cmd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4.0 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ l = 4: weak where vdda is high (cold), cm loop gain 20 to 37 db
xrfp0 cmo vss cmd vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.0 ad=0.122 as=0.122 pd=1.42 ps=1.42
xccc cmo cmd sky130_fd_pr__cap_mim_m3_1 w=5.77 l=5.77 $ 0.067 pf: on an earlier cut 0.5 pf read 37.9 deg at ss_cold against 55.9, and none left the loop unstable near 600 mhz
.ends tournel_amp
