.subckt tournel_rail_loop iset pdb vdda fb vdd vss
* pdn: high in power-down
xinp pdn pdb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xinn pdn pdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* servo replica: two unit cells on iset, 5.0 uA each; iset settles at the cells' rail (1.01 to 1.50 V)
xrp1 m1 m1 iset iset sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn1 m1 m1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2 m2 m2 iset iset sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn2 m2 m2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* parks iset at vss, so the replica, and every bias copied from it, is off in power-down
xpdi iset pdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* error amplifier: split tails copied from the replica's nfets (5 uA each), so it wakes with iset
xt1 s1 m1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
xt2 s2 m2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
* input pair: standard vt, l = 2 for vgs near 0.86 V, so its drains stay in saturation with inputs 0.12 V below vdd at ss_cold
xm1 d1 iset s1 vss sky130_fd_pr__nfet_01v8 w=1 l=2
xm2 d2 fb s2 vss sky130_fd_pr__nfet_01v8 w=1 l=2
* 65.3 kohm between the sources: more gm, and more of the idle side's tail steered at wake-up, than 100 kohm
xrd s1 s2 vss sky130_fd_pr__res_high_po w=1.41 l=282.52
* cascode biases, 2.3 uA each: the mirrors' main devices sit at 0.2 to 0.4 V, equal in every branch
xbn vb m1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2
xbp vb vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4
xbm vc vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4
xbd vc vc vss vss sky130_fd_pr__nfet_01v8 w=1 l=8
* wide-swing cascoded mirrors, 1:2 to the output: without cascodes the mirrors' vds followed the pass gate and vdda sat 41 mV low at ss_cold
xp1 e1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xp1c d1 vb e1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xp2 e2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xp2c d2 vb e2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xp3 e3 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
xp3c d3 vb e3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5
xn3 f3 d3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
xn3c d3 vc f3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
* common-source output stage, 10 uA: g sits at 0.35 V at ss_cold (1.1 mA) and reaches 0.02 V at full drive
xn4 f4 d3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
xn4c g vc f4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xp4 e4 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
xp4c g vb e4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5
* miller capacitor, about 0.2 pF: gate pole dominant, crossover 5.4 to 10.8 MHz; 0.52 pF crossed at 2.1 to 4.4 MHz and vdda woke 0.29 to 0.37 us after EN (rail bench)
xcm g vdda sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* parks the pass gate at vdd in power-down
xpu g pdb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* pass device, hvt: 1.1 mA with 0.12 V across at ss_cold (gate 0.35 V); 12 nA off at ff_hot (rail bench)
xpass vdda g vdd vdd sky130_fd_pr__pfet_01v8_hvt w=150 l=0.15
* pulls vdda to vss in power-down
xpdv vdda pdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* decoupling, nmos gate capacitors, about 34 pF: a floor under the amplifiers' own capacitance
xdc1 vss vdda vss vss sky130_fd_pr__nfet_01v8 w=50 l=20
xdc2 vss vdda vss vss sky130_fd_pr__nfet_01v8 w=50 l=20
xdc3 vss vdda vss vss sky130_fd_pr__nfet_01v8 w=50 l=20
xdc4 vss vdda vss vss sky130_fd_pr__nfet_01v8 w=50 l=20
.ends tournel_rail_loop

.subckt tournel_rail iset pdb vdda vdd vss
xl iset pdb vdda vdda vdd vss tournel_rail_loop
.ends tournel_rail
