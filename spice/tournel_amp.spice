.subckt tournel_amp_unit in out vdda vss
xp out in vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tournel_amp_unit
.subckt tournel_amp_l1 in out vdda vss
xp out in vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2.8 l=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends tournel_amp_l1
.subckt tournel_amp_l2 in out vdda vss
xp out in vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2.9 l=2 ad=0.841 as=0.841 pd=6.38 ps=6.38
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tournel_amp_l2
.subckt tournel_amp_l4 in out vdda vss
xp out in vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3.4 l=4 ad=0.986 as=0.986 pd=7.38 ps=7.38
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tournel_amp_l4
.subckt tournel_amp inp inn outp outn cmo cmi vdda vss
xi1a0 inp v1a vdda vss tournel_amp_l1 $ input: ten l = 1 cells, area against offset and flicker; common centroid with xi1b
xi1a1 inp v1a vdda vss tournel_amp_l1
xi1a2 inp v1a vdda vss tournel_amp_l1
xi1a3 inp v1a vdda vss tournel_amp_l1
xi1a4 inp v1a vdda vss tournel_amp_l1
xi1a5 inp v1a vdda vss tournel_amp_l1
xi1a6 inp v1a vdda vss tournel_amp_l1
xi1a7 inp v1a vdda vss tournel_amp_l1
xi1a8 inp v1a vdda vss tournel_amp_l1
xi1a9 inp v1a vdda vss tournel_amp_l1
xd1a0 v1a v1a vdda vss tournel_amp_l1 $ stage-1 loads 12 diode / 10 cross: cm gain below 0.5, two cells of latch margin
xd1a1 v1a v1a vdda vss tournel_amp_l1
xd1a2 v1a v1a vdda vss tournel_amp_l1
xd1a3 v1a v1a vdda vss tournel_amp_l1
xd1a4 v1a v1a vdda vss tournel_amp_l1
xd1a5 v1a v1a vdda vss tournel_amp_l1
xd1a6 v1a v1a vdda vss tournel_amp_l1
xd1a7 v1a v1a vdda vss tournel_amp_l1
xd1a8 v1a v1a vdda vss tournel_amp_l1
xd1a9 v1a v1a vdda vss tournel_amp_l1
xd1a10 v1a v1a vdda vss tournel_amp_l1
xd1a11 v1a v1a vdda vss tournel_amp_l1
xc1a0 v1b v1a vdda vss tournel_amp_l1
xc1a1 v1b v1a vdda vss tournel_amp_l1
xc1a2 v1b v1a vdda vss tournel_amp_l1
xc1a3 v1b v1a vdda vss tournel_amp_l1
xc1a4 v1b v1a vdda vss tournel_amp_l1
xc1a5 v1b v1a vdda vss tournel_amp_l1
xc1a6 v1b v1a vdda vss tournel_amp_l1
xc1a7 v1b v1a vdda vss tournel_amp_l1
xc1a8 v1b v1a vdda vss tournel_amp_l1
xc1a9 v1b v1a vdda vss tournel_amp_l1
xi2a0 v1a v2a vdda vss tournel_amp_l1 $ gain stage: three l = 1 cells, a small gm2 for the handover to xcfa
xi2a1 v1a v2a vdda vss tournel_amp_l1
xi2a2 v1a v2a vdda vss tournel_amp_l1
xd2a0 v2a v2a vdda vss tournel_amp_l2 $ stage-2 loads l = 2, 12 diode / 12 cross
xd2a1 v2a v2a vdda vss tournel_amp_l2
xd2a2 v2a v2a vdda vss tournel_amp_l2
xd2a3 v2a v2a vdda vss tournel_amp_l2
xd2a4 v2a v2a vdda vss tournel_amp_l2
xd2a5 v2a v2a vdda vss tournel_amp_l2
xd2a6 v2a v2a vdda vss tournel_amp_l2
xd2a7 v2a v2a vdda vss tournel_amp_l2
xd2a8 v2a v2a vdda vss tournel_amp_l2
xd2a9 v2a v2a vdda vss tournel_amp_l2
xd2a10 v2a v2a vdda vss tournel_amp_l2
xd2a11 v2a v2a vdda vss tournel_amp_l2
xm2a0 v2a v2a vdda vss tournel_amp_l4 $ latch margin: one l = 4 diode, the stage's dm gain at 85 c
xc2a0 v2b v2a vdda vss tournel_amp_l2
xc2a1 v2b v2a vdda vss tournel_amp_l2
xc2a2 v2b v2a vdda vss tournel_amp_l2
xc2a3 v2b v2a vdda vss tournel_amp_l2
xc2a4 v2b v2a vdda vss tournel_amp_l2
xc2a5 v2b v2a vdda vss tournel_amp_l2
xc2a6 v2b v2a vdda vss tournel_amp_l2
xc2a7 v2b v2a vdda vss tournel_amp_l2
xc2a8 v2b v2a vdda vss tournel_amp_l2
xc2a9 v2b v2a vdda vss tournel_amp_l2
xc2a10 v2b v2a vdda vss tournel_amp_l2
xc2a11 v2b v2a vdda vss tournel_amp_l2
xi3a0 v2a outn vdda vss tournel_amp_unit $ output: eighteen cells, the dm loop crosses at 36 mhz at ff_hot
xi3a1 v2a outn vdda vss tournel_amp_unit
xi3a2 v2a outn vdda vss tournel_amp_unit
xi3a3 v2a outn vdda vss tournel_amp_unit
xi3a4 v2a outn vdda vss tournel_amp_unit
xi3a5 v2a outn vdda vss tournel_amp_unit
xi3a6 v2a outn vdda vss tournel_amp_unit
xi3a7 v2a outn vdda vss tournel_amp_unit
xi3a8 v2a outn vdda vss tournel_amp_unit
xi3a9 v2a outn vdda vss tournel_amp_unit
xi3a10 v2a outn vdda vss tournel_amp_unit
xi3a11 v2a outn vdda vss tournel_amp_unit
xi3a12 v2a outn vdda vss tournel_amp_unit
xi3a13 v2a outn vdda vss tournel_amp_unit
xi3a14 v2a outn vdda vss tournel_amp_unit
xi3a15 v2a outn vdda vss tournel_amp_unit
xi3a16 v2a outn vdda vss tournel_amp_unit
xi3a17 v2a outn vdda vss tournel_amp_unit
xx3a0 outp outn vdda vss tournel_amp_unit $ output cross: a unit and an l = 1 cell take part of the load's conductance back
xy3a0 outp outn vdda vss tournel_amp_l1
xcfa v2a inp sky130_fd_pr__cap_mim_m3_1 w=44.72 l=44.72 $ 4 pf feedforward; bottom plate on the input, the lower-impedance node
xdta0 outn cmd vdda vss tournel_amp_unit $ detectors, two cells a side in common centroid
xdta1 outn cmd vdda vss tournel_amp_unit
xtca0 cmi outn vdda vss tournel_amp_unit $ one cm transconductor cell a side
xi1b0 inn v1b vdda vss tournel_amp_l1
xi1b1 inn v1b vdda vss tournel_amp_l1
xi1b2 inn v1b vdda vss tournel_amp_l1
xi1b3 inn v1b vdda vss tournel_amp_l1
xi1b4 inn v1b vdda vss tournel_amp_l1
xi1b5 inn v1b vdda vss tournel_amp_l1
xi1b6 inn v1b vdda vss tournel_amp_l1
xi1b7 inn v1b vdda vss tournel_amp_l1
xi1b8 inn v1b vdda vss tournel_amp_l1
xi1b9 inn v1b vdda vss tournel_amp_l1
xd1b0 v1b v1b vdda vss tournel_amp_l1
xd1b1 v1b v1b vdda vss tournel_amp_l1
xd1b2 v1b v1b vdda vss tournel_amp_l1
xd1b3 v1b v1b vdda vss tournel_amp_l1
xd1b4 v1b v1b vdda vss tournel_amp_l1
xd1b5 v1b v1b vdda vss tournel_amp_l1
xd1b6 v1b v1b vdda vss tournel_amp_l1
xd1b7 v1b v1b vdda vss tournel_amp_l1
xd1b8 v1b v1b vdda vss tournel_amp_l1
xd1b9 v1b v1b vdda vss tournel_amp_l1
xd1b10 v1b v1b vdda vss tournel_amp_l1
xd1b11 v1b v1b vdda vss tournel_amp_l1
xc1b0 v1a v1b vdda vss tournel_amp_l1
xc1b1 v1a v1b vdda vss tournel_amp_l1
xc1b2 v1a v1b vdda vss tournel_amp_l1
xc1b3 v1a v1b vdda vss tournel_amp_l1
xc1b4 v1a v1b vdda vss tournel_amp_l1
xc1b5 v1a v1b vdda vss tournel_amp_l1
xc1b6 v1a v1b vdda vss tournel_amp_l1
xc1b7 v1a v1b vdda vss tournel_amp_l1
xc1b8 v1a v1b vdda vss tournel_amp_l1
xc1b9 v1a v1b vdda vss tournel_amp_l1
xi2b0 v1b v2b vdda vss tournel_amp_l1
xi2b1 v1b v2b vdda vss tournel_amp_l1
xi2b2 v1b v2b vdda vss tournel_amp_l1
xd2b0 v2b v2b vdda vss tournel_amp_l2
xd2b1 v2b v2b vdda vss tournel_amp_l2
xd2b2 v2b v2b vdda vss tournel_amp_l2
xd2b3 v2b v2b vdda vss tournel_amp_l2
xd2b4 v2b v2b vdda vss tournel_amp_l2
xd2b5 v2b v2b vdda vss tournel_amp_l2
xd2b6 v2b v2b vdda vss tournel_amp_l2
xd2b7 v2b v2b vdda vss tournel_amp_l2
xd2b8 v2b v2b vdda vss tournel_amp_l2
xd2b9 v2b v2b vdda vss tournel_amp_l2
xd2b10 v2b v2b vdda vss tournel_amp_l2
xd2b11 v2b v2b vdda vss tournel_amp_l2
xm2b0 v2b v2b vdda vss tournel_amp_l4
xc2b0 v2a v2b vdda vss tournel_amp_l2
xc2b1 v2a v2b vdda vss tournel_amp_l2
xc2b2 v2a v2b vdda vss tournel_amp_l2
xc2b3 v2a v2b vdda vss tournel_amp_l2
xc2b4 v2a v2b vdda vss tournel_amp_l2
xc2b5 v2a v2b vdda vss tournel_amp_l2
xc2b6 v2a v2b vdda vss tournel_amp_l2
xc2b7 v2a v2b vdda vss tournel_amp_l2
xc2b8 v2a v2b vdda vss tournel_amp_l2
xc2b9 v2a v2b vdda vss tournel_amp_l2
xc2b10 v2a v2b vdda vss tournel_amp_l2
xc2b11 v2a v2b vdda vss tournel_amp_l2
xi3b0 v2b outp vdda vss tournel_amp_unit
xi3b1 v2b outp vdda vss tournel_amp_unit
xi3b2 v2b outp vdda vss tournel_amp_unit
xi3b3 v2b outp vdda vss tournel_amp_unit
xi3b4 v2b outp vdda vss tournel_amp_unit
xi3b5 v2b outp vdda vss tournel_amp_unit
xi3b6 v2b outp vdda vss tournel_amp_unit
xi3b7 v2b outp vdda vss tournel_amp_unit
xi3b8 v2b outp vdda vss tournel_amp_unit
xi3b9 v2b outp vdda vss tournel_amp_unit
xi3b10 v2b outp vdda vss tournel_amp_unit
xi3b11 v2b outp vdda vss tournel_amp_unit
xi3b12 v2b outp vdda vss tournel_amp_unit
xi3b13 v2b outp vdda vss tournel_amp_unit
xi3b14 v2b outp vdda vss tournel_amp_unit
xi3b15 v2b outp vdda vss tournel_amp_unit
xi3b16 v2b outp vdda vss tournel_amp_unit
xi3b17 v2b outp vdda vss tournel_amp_unit
xx3b0 outn outp vdda vss tournel_amp_unit
xy3b0 outn outp vdda vss tournel_amp_l1
xcfb v2b inn sky130_fd_pr__cap_mim_m3_1 w=44.72 l=44.72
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
xccc cmo cmd sky130_fd_pr__cap_mim_m3_1 w=5.77 l=5.77 $ 0.067 pf: a larger one costs cm margin (0.5 pf: 37.9 deg at ss_cold), none lets the loop ring near 600 mhz
.ends tournel_amp
