* tournel_amp: pseudo-differential three-stage inverter amplifier (inverting per side: inp -> outn, inn -> outp)
* with its rail-to-rail inverter CMFB (detectors on outp/outn -> transimpedance inverter with NMOS||PMOS triode RF
* and RC-CC -> cascoded-inverter CM transconductor from cmi into both outputs). The level above joins cmo to cmi.
* Budget: <= 420 uA at tt with its CMFB (406 uA); DC gain about 36 dB at tt; no common-mode latch in the filter.
* CM rule: each inner stage (input inverter, gain inverter) is loaded by a diode inverter and a cross-coupled
* inverter (cross/diode 0.8) sized so that its CM gain stays below 0.5 at every corner (0.44..0.48): a large input
* CM excursion is attenuated about 4.5x before the output stage, and the CM transconductor (cascodes 2x wide, so its
* current is not cascode-limited) holds the output CM for input CM within about +/-0.2 V of VCM. The largest slope of
* output CM against input CM (CMFB closed, rail to rail) is 0.9..1.25 over the corners; the filter's leapfrog CM
* loop needs about 1.8 to latch.
* Signal inverters (input, gain, output, detectors, TIA, CM transconductor): LVT, L = 0.5, Wp = 2 Wn, multiples
* of the replica's unit cell. The kit's smallest LVT width is 0.42 um, so a plain cell cannot go below 0.42x; the
* inner-stage inverters (drivers and loads) are therefore stacked half cells: each device of a 0.42x..0.525x cell
* split into two L = 0.5 devices of the same W in series, about 0.45x the current of the plain cell of that W and a
* higher gm/gds (DM gain per stage ~3.2 at CM gain < 0.5). Their trip sits up to ~30 mV below the unit cell's; the
* output stage's input (v2) then rests 1 to 15 mV below VCM, which the CMFB absorbs (output CM error <= 3.1 mV).
* Compensation: 4 pF MIM feedforward from each input to its v2 node: above ~10 MHz the output inverter is driven
* straight from the input; below it the three-stage path gives the gain.
* Supply gating (pdb high = on): inner stages + CMFB on footer vsi, output stages on footer vso (split so that no
* path from vdd reaches the output loads in power-down), output stages also under an hvt header; internal gates
* parked at vdd in power-down. Footers: 2 x 150 um standard nfet_01v8, L = 0.15, 2.2 to 2.7 uA/um at ff_hot.
.subckt tournel_amp inp inn outp outn cmo cmi vbn vbp pdb vdd vss
xsw1 vsi pdb vss vss sky130_fd_pr__nfet_01v8 w=150.000 l=0.15 nf=15 ad=23.200 as=23.200 pd=164.640 ps=164.640  $ footer for inner stages + CMFB, std-Vt, gate pdb: 1.8 mV drop at ff_hot, 328 uA over 150 um = 2.2 uA/um
xsw2 vso pdb vss vss sky130_fd_pr__nfet_01v8 w=150.000 l=0.15 nf=15 ad=23.200 as=23.200 pd=164.640 ps=164.640  $ footer for the output stages, std-Vt, gate pdb: 2.3 mV drop at ff_hot, 408 uA over 150 um = 2.7 uA/um
xpdi pdbb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.840 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.260 ps=2.260  $ pdb inverter (PMOS) for the header gate, std-Vt, min size
xpdin pdbb pdb vss vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.420 ps=1.420  $ pdb inverter (NMOS) for the header gate, std-Vt, min size
xhd vdo pdbb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=800.000 l=0.35 nf=80 ad=117.450 as=117.450 pd=833.490 ps=833.490  $ output-stage header, hvt, gate pdbb: 3.6 mV drop at ff_hot (449 uA); cuts LVT output-PMOS leakage in power-down
xi1ap1 i1apm inp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.880 l=0.5 nf=1 ad=0.255 as=0.255 pd=2.340 ps=2.340  $ input inverter, stacked 0.44x W (about 0.2x current): CM gain 0.44..0.48 over the corners (< 0.5: a large input CM stops here), DM gain ~3.2; own instance per side; rail-side device of the stack
xi1ap2 v1a inp i1apm vdd sky130_fd_pr__pfet_01v8_lvt w=0.880 l=0.5 nf=1 ad=0.255 as=0.255 pd=2.340 ps=2.340  $ input inverter, stacked 0.44x W (about 0.2x current): CM gain 0.44..0.48 over the corners (< 0.5: a large input CM stops here), DM gain ~3.2; own instance per side; output-side device of the stack
xi1an2 v1a inp i1anm vss sky130_fd_pr__nfet_01v8_lvt w=0.440 l=0.5 nf=1 ad=0.128 as=0.128 pd=1.460 ps=1.460  $ input inverter, stacked 0.44x W (about 0.2x current): CM gain 0.44..0.48 over the corners (< 0.5: a large input CM stops here), DM gain ~3.2; own instance per side; output-side device of the stack
xi1an1 i1anm inp vsi vss sky130_fd_pr__nfet_01v8_lvt w=0.440 l=0.5 nf=1 ad=0.128 as=0.128 pd=1.460 ps=1.460  $ input inverter, stacked 0.44x W (about 0.2x current): CM gain 0.44..0.48 over the corners (< 0.5: a large input CM stops here), DM gain ~3.2; own instance per side; rail-side device of the stack
xd1ap1 d1apm v1a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.050 l=0.5 nf=1 ad=0.304 as=0.304 pd=2.680 ps=2.680  $ stage-1 diode load, stacked 0.525x W: with the cross load sets stage-1 CM gain < 0.5; rail-side device of the stack
xd1ap2 v1a v1a d1apm vdd sky130_fd_pr__pfet_01v8_lvt w=1.050 l=0.5 nf=1 ad=0.304 as=0.304 pd=2.680 ps=2.680  $ stage-1 diode load, stacked 0.525x W: with the cross load sets stage-1 CM gain < 0.5; output-side device of the stack
xd1an2 v1a v1a d1anm vss sky130_fd_pr__nfet_01v8_lvt w=0.525 l=0.5 nf=1 ad=0.152 as=0.152 pd=1.630 ps=1.630  $ stage-1 diode load, stacked 0.525x W: with the cross load sets stage-1 CM gain < 0.5; output-side device of the stack
xd1an1 d1anm v1a vsi vss sky130_fd_pr__nfet_01v8_lvt w=0.525 l=0.5 nf=1 ad=0.152 as=0.152 pd=1.630 ps=1.630  $ stage-1 diode load, stacked 0.525x W: with the cross load sets stage-1 CM gain < 0.5; rail-side device of the stack
xc1ap1 c1apm v1b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.840 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.260 ps=2.260  $ stage-1 cross-coupled load, stacked 0.42x W (kit minimum): cross/diode 0.8 (no DM latch); rail-side device of the stack
xc1ap2 v1a v1b c1apm vdd sky130_fd_pr__pfet_01v8_lvt w=0.840 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.260 ps=2.260  $ stage-1 cross-coupled load, stacked 0.42x W (kit minimum): cross/diode 0.8 (no DM latch); output-side device of the stack
xc1an2 v1a v1b c1anm vss sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.420 ps=1.420  $ stage-1 cross-coupled load, stacked 0.42x W (kit minimum): cross/diode 0.8 (no DM latch); output-side device of the stack
xc1an1 c1anm v1b vsi vss sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.420 ps=1.420  $ stage-1 cross-coupled load, stacked 0.42x W (kit minimum): cross/diode 0.8 (no DM latch); rail-side device of the stack
xi2ap1 i2apm v1a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.940 l=0.5 nf=1 ad=0.273 as=0.273 pd=2.460 ps=2.460  $ gain inverter, stacked 0.47x W: CM gain 0.47..0.48, DM gain ~3.4; rail-side device of the stack
xi2ap2 v2a v1a i2apm vdd sky130_fd_pr__pfet_01v8_lvt w=0.940 l=0.5 nf=1 ad=0.273 as=0.273 pd=2.460 ps=2.460  $ gain inverter, stacked 0.47x W: CM gain 0.47..0.48, DM gain ~3.4; output-side device of the stack
xi2an2 v2a v1a i2anm vss sky130_fd_pr__nfet_01v8_lvt w=0.470 l=0.5 nf=1 ad=0.136 as=0.136 pd=1.520 ps=1.520  $ gain inverter, stacked 0.47x W: CM gain 0.47..0.48, DM gain ~3.4; output-side device of the stack
xi2an1 i2anm v1a vsi vss sky130_fd_pr__nfet_01v8_lvt w=0.470 l=0.5 nf=1 ad=0.136 as=0.136 pd=1.520 ps=1.520  $ gain inverter, stacked 0.47x W: CM gain 0.47..0.48, DM gain ~3.4; rail-side device of the stack
xd2ap1 d2apm v2a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.050 l=0.5 nf=1 ad=0.304 as=0.304 pd=2.680 ps=2.680  $ stage-2 diode load, stacked 0.525x W: with the cross load sets stage-2 CM gain < 0.5; rail-side device of the stack
xd2ap2 v2a v2a d2apm vdd sky130_fd_pr__pfet_01v8_lvt w=1.050 l=0.5 nf=1 ad=0.304 as=0.304 pd=2.680 ps=2.680  $ stage-2 diode load, stacked 0.525x W: with the cross load sets stage-2 CM gain < 0.5; output-side device of the stack
xd2an2 v2a v2a d2anm vss sky130_fd_pr__nfet_01v8_lvt w=0.525 l=0.5 nf=1 ad=0.152 as=0.152 pd=1.630 ps=1.630  $ stage-2 diode load, stacked 0.525x W: with the cross load sets stage-2 CM gain < 0.5; output-side device of the stack
xd2an1 d2anm v2a vsi vss sky130_fd_pr__nfet_01v8_lvt w=0.525 l=0.5 nf=1 ad=0.152 as=0.152 pd=1.630 ps=1.630  $ stage-2 diode load, stacked 0.525x W: with the cross load sets stage-2 CM gain < 0.5; rail-side device of the stack
xc2ap1 c2apm v2b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.840 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.260 ps=2.260  $ stage-2 cross-coupled load, stacked 0.42x W (kit minimum): cross/diode 0.8 (no DM latch); rail-side device of the stack
xc2ap2 v2a v2b c2apm vdd sky130_fd_pr__pfet_01v8_lvt w=0.840 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.260 ps=2.260  $ stage-2 cross-coupled load, stacked 0.42x W (kit minimum): cross/diode 0.8 (no DM latch); output-side device of the stack
xc2an2 v2a v2b c2anm vss sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.420 ps=1.420  $ stage-2 cross-coupled load, stacked 0.42x W (kit minimum): cross/diode 0.8 (no DM latch); output-side device of the stack
xc2an1 c2anm v2b vsi vss sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.420 ps=1.420  $ stage-2 cross-coupled load, stacked 0.42x W (kit minimum): cross/diode 0.8 (no DM latch); rail-side device of the stack
xi3ap outn v2a vdo vdd sky130_fd_pr__pfet_01v8_lvt w=7.600 l=0.5 nf=4 ad=1.377 as=1.377 pd=10.950 ps=10.950  $ output inverter, 3.8x cell in 4 fingers (~115 uA a side at tt): DM gain ~5.8 and UGB ~51 MHz into amplifier 3 load
xi3an outn v2a vso vss sky130_fd_pr__nfet_01v8_lvt w=3.800 l=0.5 nf=4 ad=0.689 as=0.689 pd=6.200 ps=6.200  $ output inverter, 3.8x cell in 4 fingers (~115 uA a side at tt): DM gain ~5.8 and UGB ~51 MHz into amplifier 3 load
xcffa inp v2a sky130_fd_pr__cap_mim_m3_1 w=44.72 l=44.72  ; 4 pF MIM feedforward input -> v2: output stage driven from the input above ~10 MHz (PM >= 104 deg at every corner)
xgpa gpa cmi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.200 l=0.5 nf=1 ad=0.348 as=0.348 pd=2.980 ps=2.980  $ CM transconductor PMOS, 0.6x cell: G/gm_cm >= 15 at every corner, also with vbn or vbp moved 60 mV
xgpca outn vbp gpa vdd sky130_fd_pr__pfet_01v8_lvt w=2.400 l=0.5 nf=2 ad=0.522 as=0.522 pd=4.470 ps=4.470  $ CM transconductor PMOS cascode (gate vbp), 2x the input device: raises the current limit so the CMFB holds the output CM for input CM within about +/-0.2 V
xgnca outn vbn gna vss sky130_fd_pr__nfet_01v8_lvt w=1.200 l=0.5 nf=1 ad=0.348 as=0.348 pd=2.980 ps=2.980  $ CM transconductor NMOS cascode (gate vbn), 2x the input device: raises the current limit so the CMFB holds the output CM for input CM within about +/-0.2 V
xgna gna cmi vsi vss sky130_fd_pr__nfet_01v8_lvt w=0.600 l=0.5 nf=1 ad=0.174 as=0.174 pd=1.780 ps=1.780  $ CM transconductor NMOS, 0.6x cell
xi1bp1 i1bpm inn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.880 l=0.5 nf=1 ad=0.255 as=0.255 pd=2.340 ps=2.340  $ input inverter, stacked 0.44x W (about 0.2x current): CM gain 0.44..0.48 over the corners (< 0.5: a large input CM stops here), DM gain ~3.2; own instance per side; rail-side device of the stack
xi1bp2 v1b inn i1bpm vdd sky130_fd_pr__pfet_01v8_lvt w=0.880 l=0.5 nf=1 ad=0.255 as=0.255 pd=2.340 ps=2.340  $ input inverter, stacked 0.44x W (about 0.2x current): CM gain 0.44..0.48 over the corners (< 0.5: a large input CM stops here), DM gain ~3.2; own instance per side; output-side device of the stack
xi1bn2 v1b inn i1bnm vss sky130_fd_pr__nfet_01v8_lvt w=0.440 l=0.5 nf=1 ad=0.128 as=0.128 pd=1.460 ps=1.460  $ input inverter, stacked 0.44x W (about 0.2x current): CM gain 0.44..0.48 over the corners (< 0.5: a large input CM stops here), DM gain ~3.2; own instance per side; output-side device of the stack
xi1bn1 i1bnm inn vsi vss sky130_fd_pr__nfet_01v8_lvt w=0.440 l=0.5 nf=1 ad=0.128 as=0.128 pd=1.460 ps=1.460  $ input inverter, stacked 0.44x W (about 0.2x current): CM gain 0.44..0.48 over the corners (< 0.5: a large input CM stops here), DM gain ~3.2; own instance per side; rail-side device of the stack
xd1bp1 d1bpm v1b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.050 l=0.5 nf=1 ad=0.304 as=0.304 pd=2.680 ps=2.680  $ stage-1 diode load, stacked 0.525x W: with the cross load sets stage-1 CM gain < 0.5; rail-side device of the stack
xd1bp2 v1b v1b d1bpm vdd sky130_fd_pr__pfet_01v8_lvt w=1.050 l=0.5 nf=1 ad=0.304 as=0.304 pd=2.680 ps=2.680  $ stage-1 diode load, stacked 0.525x W: with the cross load sets stage-1 CM gain < 0.5; output-side device of the stack
xd1bn2 v1b v1b d1bnm vss sky130_fd_pr__nfet_01v8_lvt w=0.525 l=0.5 nf=1 ad=0.152 as=0.152 pd=1.630 ps=1.630  $ stage-1 diode load, stacked 0.525x W: with the cross load sets stage-1 CM gain < 0.5; output-side device of the stack
xd1bn1 d1bnm v1b vsi vss sky130_fd_pr__nfet_01v8_lvt w=0.525 l=0.5 nf=1 ad=0.152 as=0.152 pd=1.630 ps=1.630  $ stage-1 diode load, stacked 0.525x W: with the cross load sets stage-1 CM gain < 0.5; rail-side device of the stack
xc1bp1 c1bpm v1a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.840 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.260 ps=2.260  $ stage-1 cross-coupled load, stacked 0.42x W (kit minimum): cross/diode 0.8 (no DM latch); rail-side device of the stack
xc1bp2 v1b v1a c1bpm vdd sky130_fd_pr__pfet_01v8_lvt w=0.840 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.260 ps=2.260  $ stage-1 cross-coupled load, stacked 0.42x W (kit minimum): cross/diode 0.8 (no DM latch); output-side device of the stack
xc1bn2 v1b v1a c1bnm vss sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.420 ps=1.420  $ stage-1 cross-coupled load, stacked 0.42x W (kit minimum): cross/diode 0.8 (no DM latch); output-side device of the stack
xc1bn1 c1bnm v1a vsi vss sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.420 ps=1.420  $ stage-1 cross-coupled load, stacked 0.42x W (kit minimum): cross/diode 0.8 (no DM latch); rail-side device of the stack
xi2bp1 i2bpm v1b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.940 l=0.5 nf=1 ad=0.273 as=0.273 pd=2.460 ps=2.460  $ gain inverter, stacked 0.47x W: CM gain 0.47..0.48, DM gain ~3.4; rail-side device of the stack
xi2bp2 v2b v1b i2bpm vdd sky130_fd_pr__pfet_01v8_lvt w=0.940 l=0.5 nf=1 ad=0.273 as=0.273 pd=2.460 ps=2.460  $ gain inverter, stacked 0.47x W: CM gain 0.47..0.48, DM gain ~3.4; output-side device of the stack
xi2bn2 v2b v1b i2bnm vss sky130_fd_pr__nfet_01v8_lvt w=0.470 l=0.5 nf=1 ad=0.136 as=0.136 pd=1.520 ps=1.520  $ gain inverter, stacked 0.47x W: CM gain 0.47..0.48, DM gain ~3.4; output-side device of the stack
xi2bn1 i2bnm v1b vsi vss sky130_fd_pr__nfet_01v8_lvt w=0.470 l=0.5 nf=1 ad=0.136 as=0.136 pd=1.520 ps=1.520  $ gain inverter, stacked 0.47x W: CM gain 0.47..0.48, DM gain ~3.4; rail-side device of the stack
xd2bp1 d2bpm v2b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.050 l=0.5 nf=1 ad=0.304 as=0.304 pd=2.680 ps=2.680  $ stage-2 diode load, stacked 0.525x W: with the cross load sets stage-2 CM gain < 0.5; rail-side device of the stack
xd2bp2 v2b v2b d2bpm vdd sky130_fd_pr__pfet_01v8_lvt w=1.050 l=0.5 nf=1 ad=0.304 as=0.304 pd=2.680 ps=2.680  $ stage-2 diode load, stacked 0.525x W: with the cross load sets stage-2 CM gain < 0.5; output-side device of the stack
xd2bn2 v2b v2b d2bnm vss sky130_fd_pr__nfet_01v8_lvt w=0.525 l=0.5 nf=1 ad=0.152 as=0.152 pd=1.630 ps=1.630  $ stage-2 diode load, stacked 0.525x W: with the cross load sets stage-2 CM gain < 0.5; output-side device of the stack
xd2bn1 d2bnm v2b vsi vss sky130_fd_pr__nfet_01v8_lvt w=0.525 l=0.5 nf=1 ad=0.152 as=0.152 pd=1.630 ps=1.630  $ stage-2 diode load, stacked 0.525x W: with the cross load sets stage-2 CM gain < 0.5; rail-side device of the stack
xc2bp1 c2bpm v2a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.840 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.260 ps=2.260  $ stage-2 cross-coupled load, stacked 0.42x W (kit minimum): cross/diode 0.8 (no DM latch); rail-side device of the stack
xc2bp2 v2b v2a c2bpm vdd sky130_fd_pr__pfet_01v8_lvt w=0.840 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.260 ps=2.260  $ stage-2 cross-coupled load, stacked 0.42x W (kit minimum): cross/diode 0.8 (no DM latch); output-side device of the stack
xc2bn2 v2b v2a c2bnm vss sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.420 ps=1.420  $ stage-2 cross-coupled load, stacked 0.42x W (kit minimum): cross/diode 0.8 (no DM latch); output-side device of the stack
xc2bn1 c2bnm v2a vsi vss sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.420 ps=1.420  $ stage-2 cross-coupled load, stacked 0.42x W (kit minimum): cross/diode 0.8 (no DM latch); rail-side device of the stack
xi3bp outp v2b vdo vdd sky130_fd_pr__pfet_01v8_lvt w=7.600 l=0.5 nf=4 ad=1.377 as=1.377 pd=10.950 ps=10.950  $ output inverter, 3.8x cell in 4 fingers (~115 uA a side at tt): DM gain ~5.8 and UGB ~51 MHz into amplifier 3 load
xi3bn outp v2b vso vss sky130_fd_pr__nfet_01v8_lvt w=3.800 l=0.5 nf=4 ad=0.689 as=0.689 pd=6.200 ps=6.200  $ output inverter, 3.8x cell in 4 fingers (~115 uA a side at tt): DM gain ~5.8 and UGB ~51 MHz into amplifier 3 load
xcffb inn v2b sky130_fd_pr__cap_mim_m3_1 w=44.72 l=44.72  ; 4 pF MIM feedforward input -> v2: output stage driven from the input above ~10 MHz (PM >= 104 deg at every corner)
xgpb gpb cmi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.200 l=0.5 nf=1 ad=0.348 as=0.348 pd=2.980 ps=2.980  $ CM transconductor PMOS, 0.6x cell: G/gm_cm >= 15 at every corner, also with vbn or vbp moved 60 mV
xgpcb outp vbp gpb vdd sky130_fd_pr__pfet_01v8_lvt w=2.400 l=0.5 nf=2 ad=0.522 as=0.522 pd=4.470 ps=4.470  $ CM transconductor PMOS cascode (gate vbp), 2x the input device: raises the current limit so the CMFB holds the output CM for input CM within about +/-0.2 V
xgncb outp vbn gnb vss sky130_fd_pr__nfet_01v8_lvt w=1.200 l=0.5 nf=1 ad=0.348 as=0.348 pd=2.980 ps=2.980  $ CM transconductor NMOS cascode (gate vbn), 2x the input device: raises the current limit so the CMFB holds the output CM for input CM within about +/-0.2 V
xgnb gnb cmi vsi vss sky130_fd_pr__nfet_01v8_lvt w=0.600 l=0.5 nf=1 ad=0.174 as=0.174 pd=1.780 ps=1.780  $ CM transconductor NMOS, 0.6x cell
xdtap cmd outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.200 l=0.5 nf=1 ad=0.348 as=0.348 pd=2.980 ps=2.980  $ CM detector inverter, 0.6x cell, one instance per output: trip within 4 mV of the 1x replica over the corners
xdtan cmd outp vsi vss sky130_fd_pr__nfet_01v8_lvt w=0.600 l=0.5 nf=1 ad=0.174 as=0.174 pd=1.780 ps=1.780  $ CM detector inverter, 0.6x cell, one instance per output: trip within 4 mV of the 1x replica over the corners
xdtbp cmd outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.200 l=0.5 nf=1 ad=0.348 as=0.348 pd=2.980 ps=2.980  $ CM detector inverter, 0.6x cell, one instance per output: trip within 4 mV of the 1x replica over the corners
xdtbn cmd outn vsi vss sky130_fd_pr__nfet_01v8_lvt w=0.600 l=0.5 nf=1 ad=0.174 as=0.174 pd=1.780 ps=1.780  $ CM detector inverter, 0.6x cell, one instance per output: trip within 4 mV of the 1x replica over the corners
xtiap cmo cmd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.840 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.260 ps=2.260  $ transimpedance inverter, 0.42x cell
xtian cmo cmd vsi vss sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.420 ps=1.420  $ transimpedance inverter, 0.42x cell
xrfn0 cmo vdd rfn1 vss sky130_fd_pr__nfet_01v8_lvt w=0.420 l=8.0 nf=1 ad=0.122 as=0.122 pd=1.420 ps=1.420  $ RF: NMOS gate at vdd, triode, two L=8 in series (TIA gain)
xrfp0 cmo vss rfp1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=8.0 nf=1 ad=0.122 as=0.122 pd=1.420 ps=1.420  $ RF: PMOS gate at vss, triode, two L=8 in series, parallel to the NMOS string
xrfn1 rfn1 vdd cmd vss sky130_fd_pr__nfet_01v8_lvt w=0.420 l=8.0 nf=1 ad=0.122 as=0.122 pd=1.420 ps=1.420  $ RF: NMOS gate at vdd, triode, two L=8 in series (TIA gain)
xrfp1 rfp1 vss cmd vdd sky130_fd_pr__pfet_01v8_lvt w=0.420 l=8.0 nf=1 ad=0.122 as=0.122 pd=1.420 ps=1.420  $ RF: PMOS gate at vss, triode, two L=8 in series, parallel to the NMOS string
xrcc cmo cmx vss sky130_fd_pr__res_high_po w=1.00 l=121.91  $ CMFB RC-CC zero resistor, 40 kohm res_high_po w=1 um: CM loop phase margin
xccc cmx cmd sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75  ; CMFB RC-CC compensation capacitor 0.12 pF (with xrcc)
xpkv1a v1a pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.420 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.420 ps=1.420  $ power-down park to vdd (std-Vt, min): no floating gate when off
xpkv1b v1b pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.420 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.420 ps=1.420  $ power-down park to vdd (std-Vt, min): no floating gate when off
xpkv2a v2a pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.420 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.420 ps=1.420  $ power-down park to vdd (std-Vt, min): no floating gate when off
xpkv2b v2b pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.420 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.420 ps=1.420  $ power-down park to vdd (std-Vt, min): no floating gate when off
xpkcmd cmd pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.420 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.420 ps=1.420  $ power-down park to vdd (std-Vt, min): no floating gate when off
xpkcmo cmo pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.420 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.420 ps=1.420  $ power-down park to vdd (std-Vt, min): no floating gate when off
.ends tournel_amp
