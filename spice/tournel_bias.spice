* tournel_bias: Tournel's bias block (leaf). 10 uA reference mirror, VCM from a gated replica of the unit
* inverter, cascode biases vbn = VCM + 0.30 V and vbp = VCM - 0.30 V, power-down, and `ok` (reference present,
* by a current comparison on its mirror, AND a settling delay made by the mirrored reference charging a MIM
* capacitor, so the delay counts from the reference's arrival and waits for a late one).
* Power-down (en low): the bench's 10 uA into iref goes to vss through xmsh and is mirrored nowhere; vcm, vbn,
* vbp, the mirror gate pg and the comparison node x are parked at vdd, so every PMOS is off with Vgs = 0, the
* resistor string sits at one potential, and the amplifiers' vbp cascodes are off; ok is low.
* No start-up kick: nothing here has a zero-current state (the replica is self-biased and always conducts, the
* mirrors are driven by the external reference), and releasing the parked nodes is the start.
* Sizes in um. Figures quoted are from the bias bench (benches/bias.sp), tt 1.8 V 27 C unless named.
.subckt tournel_bias iref en vcm vbn vbp ok vdd vss
* --- local enable buffer: enb high and enp low in power-down. Standard nfet, hvt pfet, short: logic only,
* --- small gate loads, hvt keeps the off pfet's leakage at ff_hot/fs_hot to pA (std pfet leaked 17 nA)
xe1n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xe1p enb en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xe2n enp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xe2p enp enb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* --- reference mirror
* diode for the 10 uA: long L for mirror accuracy and low leakage, W/L = 2 gives Vgs about 0.75 V
xmnr iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
* power-down shunt: takes the bench's 10 uA to vss at a few mV, so no mirror conducts
xmsh iref enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
* 1:1 copy feeding the PMOS diode
xmn1 pg iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
* PMOS diode: LVT and W/L = 8 keep Vsg near 0.75-0.85 V, leaving >= 0.3 V for xpsrc with vbn up to 1.31 V at 1.62 V
xmpd pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
* parks pg at vdd in power-down
xmpk pg enp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* --- cascode biases: I0 = 10 uA through 2 x 30 kohm centred on VCM; I0 R = 0.30 V at tt. res_high_po's
* --- corners (+14/-15%) and TC give the spread: vbn - VCM and VCM - vbp stay within 0.27..0.33 V.
* 1:1 PMOS copy sources I0 into vbn
xpsrc vbn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
* 30 kohm each (300 ohm head + 325 ohm/sq x 92 sq), w = 1 um minimum of the project
xr1 vbn vcm vss sky130_fd_pr__res_high_po w=1 l=92
xr2 vcm vbp vss sky130_fd_pr__res_high_po w=1 l=92
* 1:1 NMOS copy sinks I0 from vbp; its mismatch with xpsrc moves VCM by under 2 mV (checked at five corners)
xnsk vbp iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
* decoupling, 0.97 pF each: with 30 kohm, tau = 30 ns; vbn/vbp within 15 mV by 0.21 us at every corner
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcbp vbp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* --- replica: the amplifier's unit inverter cell, input tied to output, so VCM is its trip point (about 32 uA)
xrp vcm vcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn vcm vcm vsr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* scaled copy of the amplifier's footer (F8): standard nfet at L = 0.15, gate high when on, at the current
* density of the amplifier's footer for the inner stages and detectors (2.2 uA per um at ff_hot: 328 uA over
* 150 um): the replica's 57 uA at ff_hot (32 uA at tt) needs 26 um, so both drop the same 1.8 mV.
xft vsr enp vss vss sky130_fd_pr__nfet_01v8 w=26 l=0.15 nf=2
* parks vcm at vdd in power-down (replica pfet off with Vgs = 0)
xkv vcm enp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* VCM decoupling, 0.97 pF against about 3 kohm of replica output resistance
xcv vcm vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* --- reference present: a 1:1 mirror of the reference (10 uA) against a threshold current copied from the
* --- replica (gate at vcm): 2.0 uA at tt, 0.5..4.2 uA over the corners, so x falls once the reference
* --- exceeds 5..42% of 10 uA. A current comparison, not a voltage one.
xith x vcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=2
xncm x iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
* parks x high in power-down (x high = no reference)
xkx x enp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* --- settling delay: 2.5 uA (1:4 copy of the reference) charges 1.62 pF to the detector's trip (near VCM):
* --- 0.47 us after EN at tt, 0.43..0.54 us over the corners. The ramp is held at 0 in power-down and
* --- while x is high, so the delay counts from the reference's arrival.
* series hvt switch: cuts xpdl's LVT leakage into the held ramp in power-down
xpds ramp enb rampp vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* 1:4 copy of the PMOS diode: 2.5 uA
xpdl rampp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
* 1.62 pF MIM (28.5 x 28.5 um): sets 0.47 us at tt
xcdl ramp vss sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
* ramp reset in power-down (enb) and while the reference is absent (x)
xrs1 ramp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xrs2 ramp x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* detector: half a unit cell (same L, Wp = 2 Wn), so its trip tracks VCM and the delay tracks the corner
xdp d1 ramp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
xdn d1 ramp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5
* --- ok = NOR(x, d1): reference present and ramp past the trip; then two inverters to square the edge
xo1p o1m x vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xo2p okr d1 o1m vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xo1n okr x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xo2n okr d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xb1n okb okr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xb1p okb okr vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* output inverter: drives one nand2_4 input in tournel_ctrl
xb2n ok okb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xb2p ok okb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends tournel_bias
