* tournel_amp: pseudo-differential three-stage inverter amplifier (inverting per side: inp -> outn, inn -> outp)
* with its rail-to-rail inverter CMFB (detectors on outp/outn -> transimpedance inverter with NMOS||PMOS triode RF
* and RC-CC -> cascoded-inverter CM transconductor from cmi into both outputs). The level above joins cmo to cmi.
* Round 2 (<= 420 uA at tt with CMFB, DC gain ~40 dB at tt).
* Signal inverters (input, gain, output, detectors, TIA, CM transconductor): LVT, L = 0.5, Wp = 2 Wn, multiples
* of the replica's unit cell. The kit's smallest LVT width is 0.42 um, so a plain cell cannot go below 0.42x; the
* inner-stage loads (diode and cross-coupled) are therefore stacked half cells: each device of a 0.42x..0.6x cell
* split into two L = 0.5 devices of the same W in series, about 0.45x the current of the plain cell of that W.
* Their trip sits 1 to 24 mV below the unit cell's over the five corners (the plain 0.42x cell: -13..+11 mV);
* with stage CM gains near 1 that offset cancels at v2 to about 5 mV.
* Compensation: 4 pF MIM feedforward from each input to its v2 node: above ~10 MHz the output inverter is driven
* straight from the input; below it the three-stage path gives the gain.
* Supply gating (pdb high = on): inner stages + CMFB on footer vsi, output stages on footer vso (split so that no
* path from vdd reaches the output loads in power-down), output stages also under an hvt header; internal gates
* parked at vdd in power-down. Footers: 2 x 150 um standard nfet_01v8, L = 0.15, 2.4 to 2.6 uA/um at ff_hot.
.subckt tournel_amp inp inn outp outn cmo cmi vbn vbp pdb vdd vss
xsw1 vsi pdb vss vss sky130_fd_pr__nfet_01v8 w=150.000 l=0.15 nf=15 ad=23.200 as=23.200 pd=164.640 ps=164.640  $ footer for inner stages + CMFB, std-Vt, gate pdb: 2.0 mV drop at ff_hot, 357 uA over 150 um = 2.4 uA/um
xsw2 vso pdb vss vss sky130_fd_pr__nfet_01v8 w=150.000 l=0.15 nf=15 ad=23.200 as=23.200 pd=164.640 ps=164.640  $ footer for the output stages, std-Vt, gate pdb: 2.2 mV drop at ff_hot, 390 uA over 150 um = 2.6 uA/um
xpdi pdbb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.840 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.260 ps=2.260  $ pdb inverter (PMOS) for the header gate, std-Vt, min size
xpdin pdbb pdb vss vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.420 ps=1.420  $ pdb inverter (NMOS) for the header gate, std-Vt, min size
xhd vdo pdbb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=800.000 l=0.35 nf=80 ad=117.450 as=117.450 pd=833.490 ps=833.490  $ output-stage header, hvt, gate pdbb: cuts LVT output-PMOS leakage into the loads in power-down
xi1ap v1a inp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.840 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.260 ps=2.260  $ input inverter, 0.42x cell (kit minimum width), own instance per side for mismatch
xi1an v1a inp vsi vss sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.420 ps=1.420  $ input inverter, 0.42x cell (kit minimum width), own instance per side for mismatch
xd1ap1 d1apm v1a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.200 l=0.5 nf=1 ad=0.348 as=0.348 pd=2.980 ps=2.980  $ stage-1 diode load, stacked half cell 0.6x W (about 0.27x current): sets stage-1 DM gain ~3, CM gain ~0.8; rail-side device of the stack
xd1ap2 v1a v1a d1apm vdd sky130_fd_pr__pfet_01v8_lvt w=1.200 l=0.5 nf=1 ad=0.348 as=0.348 pd=2.980 ps=2.980  $ stage-1 diode load, stacked half cell 0.6x W (about 0.27x current): sets stage-1 DM gain ~3, CM gain ~0.8; output-side device of the stack
xd1an2 v1a v1a d1anm vss sky130_fd_pr__nfet_01v8_lvt w=0.600 l=0.5 nf=1 ad=0.174 as=0.174 pd=1.780 ps=1.780  $ stage-1 diode load, stacked half cell 0.6x W (about 0.27x current): sets stage-1 DM gain ~3, CM gain ~0.8; output-side device of the stack
xd1an1 d1anm v1a vsi vss sky130_fd_pr__nfet_01v8_lvt w=0.600 l=0.5 nf=1 ad=0.174 as=0.174 pd=1.780 ps=1.780  $ stage-1 diode load, stacked half cell 0.6x W (about 0.27x current): sets stage-1 DM gain ~3, CM gain ~0.8; rail-side device of the stack
xc1ap1 c1apm v1b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.840 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.260 ps=2.260  $ stage-1 cross-coupled load, stacked 0.42x W: cross/diode 0.7, keeps v1 pole high for the feedforward; rail-side device of the stack
xc1ap2 v1a v1b c1apm vdd sky130_fd_pr__pfet_01v8_lvt w=0.840 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.260 ps=2.260  $ stage-1 cross-coupled load, stacked 0.42x W: cross/diode 0.7, keeps v1 pole high for the feedforward; output-side device of the stack
xc1an2 v1a v1b c1anm vss sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.420 ps=1.420  $ stage-1 cross-coupled load, stacked 0.42x W: cross/diode 0.7, keeps v1 pole high for the feedforward; output-side device of the stack
xc1an1 c1anm v1b vsi vss sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.420 ps=1.420  $ stage-1 cross-coupled load, stacked 0.42x W: cross/diode 0.7, keeps v1 pole high for the feedforward; rail-side device of the stack
xi2ap v2a v1a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.840 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.260 ps=2.260  $ gain inverter, 0.42x cell
xi2an v2a v1a vsi vss sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.420 ps=1.420  $ gain inverter, 0.42x cell
xd2ap1 d2apm v2a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.050 l=0.5 nf=1 ad=0.304 as=0.304 pd=2.680 ps=2.680  $ stage-2 diode load, stacked half cell 0.525x W (about 0.24x current): DM gain ~6, CM gain ~0.9; rail-side device of the stack
xd2ap2 v2a v2a d2apm vdd sky130_fd_pr__pfet_01v8_lvt w=1.050 l=0.5 nf=1 ad=0.304 as=0.304 pd=2.680 ps=2.680  $ stage-2 diode load, stacked half cell 0.525x W (about 0.24x current): DM gain ~6, CM gain ~0.9; output-side device of the stack
xd2an2 v2a v2a d2anm vss sky130_fd_pr__nfet_01v8_lvt w=0.525 l=0.5 nf=1 ad=0.152 as=0.152 pd=1.630 ps=1.630  $ stage-2 diode load, stacked half cell 0.525x W (about 0.24x current): DM gain ~6, CM gain ~0.9; output-side device of the stack
xd2an1 d2anm v2a vsi vss sky130_fd_pr__nfet_01v8_lvt w=0.525 l=0.5 nf=1 ad=0.152 as=0.152 pd=1.630 ps=1.630  $ stage-2 diode load, stacked half cell 0.525x W (about 0.24x current): DM gain ~6, CM gain ~0.9; rail-side device of the stack
xc2ap1 c2apm v2b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.840 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.260 ps=2.260  $ stage-2 cross-coupled load, stacked 0.42x W: cross/diode 0.8 (no DM latch); rail-side device of the stack
xc2ap2 v2a v2b c2apm vdd sky130_fd_pr__pfet_01v8_lvt w=0.840 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.260 ps=2.260  $ stage-2 cross-coupled load, stacked 0.42x W: cross/diode 0.8 (no DM latch); output-side device of the stack
xc2an2 v2a v2b c2anm vss sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.420 ps=1.420  $ stage-2 cross-coupled load, stacked 0.42x W: cross/diode 0.8 (no DM latch); output-side device of the stack
xc2an1 c2anm v2b vsi vss sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.420 ps=1.420  $ stage-2 cross-coupled load, stacked 0.42x W: cross/diode 0.8 (no DM latch); rail-side device of the stack
xi3ap outn v2a vdo vdd sky130_fd_pr__pfet_01v8_lvt w=7.000 l=0.5 nf=4 ad=1.269 as=1.269 pd=10.200 ps=10.200  $ output inverter, 3.5x cell in 4 unit-width fingers (~110 uA a side at tt): UGB into amplifier 3 load
xi3an outn v2a vso vss sky130_fd_pr__nfet_01v8_lvt w=3.500 l=0.5 nf=4 ad=0.634 as=0.634 pd=5.825 ps=5.825  $ output inverter, 3.5x cell in 4 unit-width fingers (~110 uA a side at tt): UGB into amplifier 3 load
xcffa inp v2a sky130_fd_pr__cap_mim_m3_1 w=44.72 l=44.72  ; 4 pF MIM feedforward input -> v2: output stage driven from the input above ~10 MHz; 4 pF holds PM >= 60 at sf_cold
xgpa gpa cmi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.200 l=0.5 nf=1 ad=0.348 as=0.348 pd=2.980 ps=2.980  $ CM transconductor PMOS, 0.6x cell: G/gm_cm >= 4 at ss_cold and fs_hot
xgpca outn vbp gpa vdd sky130_fd_pr__pfet_01v8_lvt w=1.200 l=0.5 nf=1 ad=0.348 as=0.348 pd=2.980 ps=2.980  $ CM transconductor PMOS cascode (gate vbp)
xgnca outn vbn gna vss sky130_fd_pr__nfet_01v8_lvt w=0.600 l=0.5 nf=1 ad=0.174 as=0.174 pd=1.780 ps=1.780  $ CM transconductor NMOS cascode (gate vbn)
xgna gna cmi vsi vss sky130_fd_pr__nfet_01v8_lvt w=0.600 l=0.5 nf=1 ad=0.174 as=0.174 pd=1.780 ps=1.780  $ CM transconductor NMOS, 0.6x cell
xi1bp v1b inn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.840 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.260 ps=2.260  $ input inverter, 0.42x cell (kit minimum width), own instance per side for mismatch
xi1bn v1b inn vsi vss sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.420 ps=1.420  $ input inverter, 0.42x cell (kit minimum width), own instance per side for mismatch
xd1bp1 d1bpm v1b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.200 l=0.5 nf=1 ad=0.348 as=0.348 pd=2.980 ps=2.980  $ stage-1 diode load, stacked half cell 0.6x W (about 0.27x current): sets stage-1 DM gain ~3, CM gain ~0.8; rail-side device of the stack
xd1bp2 v1b v1b d1bpm vdd sky130_fd_pr__pfet_01v8_lvt w=1.200 l=0.5 nf=1 ad=0.348 as=0.348 pd=2.980 ps=2.980  $ stage-1 diode load, stacked half cell 0.6x W (about 0.27x current): sets stage-1 DM gain ~3, CM gain ~0.8; output-side device of the stack
xd1bn2 v1b v1b d1bnm vss sky130_fd_pr__nfet_01v8_lvt w=0.600 l=0.5 nf=1 ad=0.174 as=0.174 pd=1.780 ps=1.780  $ stage-1 diode load, stacked half cell 0.6x W (about 0.27x current): sets stage-1 DM gain ~3, CM gain ~0.8; output-side device of the stack
xd1bn1 d1bnm v1b vsi vss sky130_fd_pr__nfet_01v8_lvt w=0.600 l=0.5 nf=1 ad=0.174 as=0.174 pd=1.780 ps=1.780  $ stage-1 diode load, stacked half cell 0.6x W (about 0.27x current): sets stage-1 DM gain ~3, CM gain ~0.8; rail-side device of the stack
xc1bp1 c1bpm v1a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.840 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.260 ps=2.260  $ stage-1 cross-coupled load, stacked 0.42x W: cross/diode 0.7, keeps v1 pole high for the feedforward; rail-side device of the stack
xc1bp2 v1b v1a c1bpm vdd sky130_fd_pr__pfet_01v8_lvt w=0.840 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.260 ps=2.260  $ stage-1 cross-coupled load, stacked 0.42x W: cross/diode 0.7, keeps v1 pole high for the feedforward; output-side device of the stack
xc1bn2 v1b v1a c1bnm vss sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.420 ps=1.420  $ stage-1 cross-coupled load, stacked 0.42x W: cross/diode 0.7, keeps v1 pole high for the feedforward; output-side device of the stack
xc1bn1 c1bnm v1a vsi vss sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.420 ps=1.420  $ stage-1 cross-coupled load, stacked 0.42x W: cross/diode 0.7, keeps v1 pole high for the feedforward; rail-side device of the stack
xi2bp v2b v1b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.840 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.260 ps=2.260  $ gain inverter, 0.42x cell
xi2bn v2b v1b vsi vss sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.420 ps=1.420  $ gain inverter, 0.42x cell
xd2bp1 d2bpm v2b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.050 l=0.5 nf=1 ad=0.304 as=0.304 pd=2.680 ps=2.680  $ stage-2 diode load, stacked half cell 0.525x W (about 0.24x current): DM gain ~6, CM gain ~0.9; rail-side device of the stack
xd2bp2 v2b v2b d2bpm vdd sky130_fd_pr__pfet_01v8_lvt w=1.050 l=0.5 nf=1 ad=0.304 as=0.304 pd=2.680 ps=2.680  $ stage-2 diode load, stacked half cell 0.525x W (about 0.24x current): DM gain ~6, CM gain ~0.9; output-side device of the stack
xd2bn2 v2b v2b d2bnm vss sky130_fd_pr__nfet_01v8_lvt w=0.525 l=0.5 nf=1 ad=0.152 as=0.152 pd=1.630 ps=1.630  $ stage-2 diode load, stacked half cell 0.525x W (about 0.24x current): DM gain ~6, CM gain ~0.9; output-side device of the stack
xd2bn1 d2bnm v2b vsi vss sky130_fd_pr__nfet_01v8_lvt w=0.525 l=0.5 nf=1 ad=0.152 as=0.152 pd=1.630 ps=1.630  $ stage-2 diode load, stacked half cell 0.525x W (about 0.24x current): DM gain ~6, CM gain ~0.9; rail-side device of the stack
xc2bp1 c2bpm v2a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.840 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.260 ps=2.260  $ stage-2 cross-coupled load, stacked 0.42x W: cross/diode 0.8 (no DM latch); rail-side device of the stack
xc2bp2 v2b v2a c2bpm vdd sky130_fd_pr__pfet_01v8_lvt w=0.840 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.260 ps=2.260  $ stage-2 cross-coupled load, stacked 0.42x W: cross/diode 0.8 (no DM latch); output-side device of the stack
xc2bn2 v2b v2a c2bnm vss sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.420 ps=1.420  $ stage-2 cross-coupled load, stacked 0.42x W: cross/diode 0.8 (no DM latch); output-side device of the stack
xc2bn1 c2bnm v2a vsi vss sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.420 ps=1.420  $ stage-2 cross-coupled load, stacked 0.42x W: cross/diode 0.8 (no DM latch); rail-side device of the stack
xi3bp outp v2b vdo vdd sky130_fd_pr__pfet_01v8_lvt w=7.000 l=0.5 nf=4 ad=1.269 as=1.269 pd=10.200 ps=10.200  $ output inverter, 3.5x cell in 4 unit-width fingers (~110 uA a side at tt): UGB into amplifier 3 load
xi3bn outp v2b vso vss sky130_fd_pr__nfet_01v8_lvt w=3.500 l=0.5 nf=4 ad=0.634 as=0.634 pd=5.825 ps=5.825  $ output inverter, 3.5x cell in 4 unit-width fingers (~110 uA a side at tt): UGB into amplifier 3 load
xcffb inn v2b sky130_fd_pr__cap_mim_m3_1 w=44.72 l=44.72  ; 4 pF MIM feedforward input -> v2: output stage driven from the input above ~10 MHz; 4 pF holds PM >= 60 at sf_cold
xgpb gpb cmi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.200 l=0.5 nf=1 ad=0.348 as=0.348 pd=2.980 ps=2.980  $ CM transconductor PMOS, 0.6x cell: G/gm_cm >= 4 at ss_cold and fs_hot
xgpcb outp vbp gpb vdd sky130_fd_pr__pfet_01v8_lvt w=1.200 l=0.5 nf=1 ad=0.348 as=0.348 pd=2.980 ps=2.980  $ CM transconductor PMOS cascode (gate vbp)
xgncb outp vbn gnb vss sky130_fd_pr__nfet_01v8_lvt w=0.600 l=0.5 nf=1 ad=0.174 as=0.174 pd=1.780 ps=1.780  $ CM transconductor NMOS cascode (gate vbn)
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
