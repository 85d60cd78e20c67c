.subckt tournel_bias iref en vdda vcm iset ok vdd vss
* enable: enb high and enp low in power-down
xe1n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xe1p enb en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 $ hvt: pA off-leakage at ff_hot
xe2n enp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xe2p enp enb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* reference mirror: whole units, each an nfet W = 4 L = 2 (2 uA) under an lvt W = 4 L = 0.5 on the same gate
* (self-cascode): xns's drain swings 0.45 V (sf_cold) to 1.09 V (ff_hot) against the diode's 0.6 V
xmr1 nr iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 $ diode, five units: 10 uA, iref at 0.59 to 0.70 V
xmr1c iref iref nr vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
xmr2 nr iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
xmr2c iref iref nr vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
xmr3 nr iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
xmr3c iref iref nr vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
xmr4 nr iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
xmr4c iref iref nr vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
xmr5 nr iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
xmr5c iref iref nr vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
xmsh iref enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 $ power-down shunt for the bench's 10 uA
* iset source. xps is the cascode of a diode whose gate follows the servo node: xp4 puts vx one vsg below
* iset, so d1 sits at iset and xp1 copies the current at the output's vds (0.12 V at ss_cold).
xns1 nm iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 $ 10 uA sink
xns1c g iref nm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
xns2 nm iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
xns2c g iref nm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
xns3 nm iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
xns3c g iref nm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
xns4 nm iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
xns4c g iref nm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
xns5 nm iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
xns5c g iref nm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
xp11 d1 g vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 $ five units, std-vt for leakage; W/L = 100 keeps g near 0.5 V at ss_cold
xp12 d1 g vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1
xp13 d1 g vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1
xp14 d1 g vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1
xp15 d1 g vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1
xp21 iset g vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 $ six units: 12 uA, 2 uA of it returns through xp4
xp22 iset g vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1
xp23 iset g vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1
xp24 iset g vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1
xp25 iset g vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1
xp26 iset g vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1
* iset 9.91 uA (ss_cold) to 10.10 uA (ff_hot, xps in triode there: d1 0.12 V above iset), bias bench
xps1 g vx d1 d1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 $ six units of xp4 at five times its current: d1 a few mV below iset, so no second state
xps2 g vx d1 d1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xps3 g vx d1 d1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xps4 g vx d1 d1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xps5 g vx d1 d1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xps6 g vx d1 d1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xp4 vx vx iset iset sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xnb nb iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 $ 2 uA
xnbc vx iref nb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
xkg g enp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 $ parks g at vdd: iset off
xkx vx enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ parks vx at vss
* vcm: the unit cell on vdda, self-biased
xrp vcm vcm vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn vcm vcm vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcv vcm vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.97 pF
xkv vcm enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ parks vcm at vss
* reference present: a 2 uA copy of the reference against a threshold current made without it
xnx x iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 $ 2 uA
xpt1 xt enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 $ threshold 0.36 uA (ss_cold) to 1.07 uA (ff_hot), gate at vss when on
xpt2 x enb xt vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 $ two in series: l = 20 has a negative pclm at ss
xkx2 x enp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 $ parks x high
* supply good: a quarter unit cell (w/2, 2 l) fed 2 uA from vdd by a copy of the reference. below the rail
* replica's cells at about 4 uA its current drops under the 1 uA threshold and q goes high: in a ramp, 0.03 to
* 0.06 V under vdda's final value (vdd 0.98 V at fs_hot to 1.46 V at ss_cold)
xqs nq iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 $ 2 uA
xqsc pd iref nq vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
xqd pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xqm qa pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xqp qc qc qa qa sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xqn qc qc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1
xqk q qc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 $ the cell's current against 1 uA
xqt1 qt pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xqt2 q pd qt vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 $ two in series: half the diode's current
xkq q enp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 $ parks q high
* xb = nor(x, q): the delay is held at its start while the reference is missing or the supply low
xxb1p xbm x vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xxb2p xb q xbm vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xxb1n xb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xxb2n xb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* delay: a copy of the reference discharges cdl from vdd to the detector's trip; cdl is held at vdd while xb is
* low (no reference, supply low, or power-down), so the delay counts from the reference's arrival and restarts
* in a supply ramp
xnd nd iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 $ 2 uA
xndc rmp iref nd vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 $ self-cascode: a plain copy made ok 31% wider over the corners
xpc rmp xb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ precharge; std vt, so it holds rmp up early in a supply ramp
xcdl rmp vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 0.65 pF: ok 0.29 (fs_hot) to 0.37 us (ss_cold) after EN, once vdda and vcm settle
xdh dh enb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 $ header: the lvt detector leaked 151 nA at fs_hot with rmp held at vdd
xdp r1 rmp dh dh sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 $ detector, half a unit cell
xdn r1 rmp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5
xr2n r2 r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xr2p r2 r1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* ok = NOR(x, r2), squared by two inverters
xo1p o1m x vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xo2p okr r2 o1m vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xo1n okr x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xo2n okr r2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xb1n okb okr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xb1p okb okr vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xb2n ok okb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ drives one nand2_4 input
xb2p ok okb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends tournel_bias
