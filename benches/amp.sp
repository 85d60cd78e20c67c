* tournel_amp bench: amplifier in an integrator with amplifier 3's load (6.7 kohm to VCM, 2.5 pF per side,
* 12.7 pF integrating capacitors outn->inp and outp->inn, 20 kohm input resistors to VCM), cmo joined to cmi.
* Prints adc_db (DM gain at 1 kHz), ugb_mhz (|A| = 1 with the integrator's loading), pm_deg (integrator loop gain,
* broken by DM voltage injection at the amplifier's gates), gm_cm_us (input CM to the current of one shorted output,
* CMFB open), g_cmfb_us (CMFB conductance per output: closed minus open), idd_ua (enabled, from a transient),
* cm_err_mv (output CM minus the bench replica's trip, integrator at DC). Models, .param vdd and .temp come from the tool.
* replica: self-biased unit inverter at the same supply; VCM and cascode biases are ideal sources from it
vdd vdd 0 {vdd}
xrp vr vr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn vr vr 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
evcm vcm 0 vr 0 1
evbn vbn 0 vr 0 1 
vbnx vbnx vbn dc 0.30
evbp vbp 0 vr 0 1
vbpx vbpx vbp dc -0.30
* dut 1: integrator (20k input resistors, 12.7p integrating capacitors), loop broken for AC by DM voltage injection at the gates
vdd1 vdd1 0 {vdd}
rip xp vcm 20k
rin xn vcm 20k
cip outn xp 12.7p
cin outp xn 12.7p
vjp xp inp dc 0 ac 0.5
vjn xn inn dc 0 ac -0.5
rlp outp vcm 6.7k
rln outn vcm 6.7k
clp outp 0 2.5p
cln outn 0 2.5p
xdut inp inn outp outn cm1 cm1 vbnx vbpx vdd1 vdd1 0 tournel_amp
* dut 2: CMFB open (cmi held at its DC value by a large L, AC grounded), outputs held at VCM: gm_cm
vdd2 vdd2 0 {vdd}
vi2 i2 vcm dc 0 ac 1
vo2p o2p vcm dc 0
vo2n o2n vcm dc 0
l2 cmo2 cmi2 1e6
c2 cmi2 0 1
x2 i2 i2 o2p o2n cmo2 cmi2 vbnx vbpx vdd2 vdd2 0 tournel_amp
* dut 3: CMFB closed, inputs at VCM, CM voltage on both outputs: G + output conductance
vdd3 vdd3 0 {vdd}
vo3 o3 vcm dc 0 ac 1
vo3p o3 o3p dc 0
vo3n o3 o3n dc 0
x3 vcm vcm o3p o3n cm3 cm3 vbnx vbpx vdd3 vdd3 0 tournel_amp
* dut 4: as dut 3 with the CMFB open: output conductance alone
vdd4 vdd4 0 {vdd}
vo4 o4 vcm dc 0 ac 1
vo4p o4 o4p dc 0
vo4n o4 o4n dc 0
l4 cmo4 cmi4 1e6
c4 cmi4 0 1
x4 vcm vcm o4p o4n cmo4 cmi4 vbnx vbpx vdd4 vdd4 0 tournel_amp
.control
save outp outn inp inn xp xn vr i(vdd1) i(vo2p) i(vo3p) i(vo4p)
tran 1n 300n
meas tran iavg avg i(vdd1) from=200n to=300n
meas tran vop avg v(outp) from=200n to=300n
meas tran von avg v(outn) from=200n to=300n
meas tran vrep avg v(vr) from=200n to=300n
let idd_ua = abs(iavg)*1e6
let cm_err_mv = ((vop+von)/2 - vrep)*1e3
print idd_ua cm_err_mv
ac dec 20 1e3 1e10
let vid = v(inp)-v(inn)
let a = (v(outp)-v(outn))/vid
let t = -(v(xp)-v(xn))/vid
let adb = db(a)
let tdb = db(t)
let tph = 180/pi*cph(t)
let gmcm = -i(vo2p)
let gtot = -i(vo3p)
let gout = -i(vo4p)
meas ac adc_db find adb at=1e3
meas ac ugb when adb=0 fall=last
meas ac phu find tph when tdb=0 fall=last
meas ac gmcm_a find gmcm at=1e3
meas ac gtot_a find gtot at=1e3
meas ac gout_a find gout at=1e3
let ugb_mhz = ugb/1e6
let pm_deg = 180 + phu
let gm_cm_us = abs(gmcm_a)*1e6
let g_cmfb_us = (abs(gtot_a) - abs(gout_a))*1e6
print adc_db ugb_mhz pm_deg gm_cm_us g_cmfb_us
.endc
.end
