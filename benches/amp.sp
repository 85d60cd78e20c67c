tournel amp
* every amplifier on the rail of the channel's own rail and bias cells; 0 v sources measure currents
.include supplies.spice
xbias iref en vdda vcm iset ok vdd 0 tournel_bias
xrail iset en vdda vdd 0 tournel_rail
ven en 0 {vdd}
* dut 1: integrator with amplifier 3's load, the dm loop broken at the gates by tian's probe driven in opposite
* phase on the two halves (the cm loop stays closed). voltage injection alone is invalid here: the feedforward
* mim makes the gate a large negative miller capacitance. t = (tv ti - 1)/(tv + ti + 2)
vm1 vdda vda1 0
rip xp cm 20k
rin xn cm 20k
cip outn xp 12.7p
cin outp xn 12.7p
vjp inp xp dc 0 ac 0.5
vjn inn xn dc 0 ac 0.5 180
ijp 0 xp dc 0 ac 0
ijn 0 xn dc 0 ac 0 180
rlp outp cm 6.7k
rln outn cm 6.7k
clp outp 0 2.5p
cln outn 0 2.5p
xdut inp inn outp outn cm1 cm1 vda1 0 tournel_amp
* dut 2: the same integrator closed, driven through its input resistors
vsp sp cm dc 0 ac 0
vsn sn cm dc 0 ac 0 180
rsp sp xsp 20k
rsn sn xsn 20k
csp outsn xsp 12.7p
csn outsp xsn 12.7p
rlsp outsp cm 6.7k
rlsn outsn cm 6.7k
clsp outsp 0 2.5p
clsn outsn 0 2.5p
xcl xsp xsn outsp outsn cms cms vdda 0 tournel_amp
* dut 3: cmfb open (cmi held at its dc value), outputs held at vcm: gm_cm
vi2 i2 cm dc 0 ac 0
vo2p o2p cm dc 0
vo2n o2n cm dc 0
l2 cmo2 cmi2 1e6
c2 cmi2 0 1
x2 i2 i2 o2p o2n cmo2 cmi2 vdda 0 tournel_amp
* dut 4: cmfb closed, cm voltage on both outputs: g + output conductance
vo3 o3 cm dc 0 ac 0
vo3p o3 o3p dc 0
vo3n o3 o3n dc 0
x3 cm cm o3p o3n cm3 cm3 vdda 0 tournel_amp
* dut 5: as dut 4 with the cmfb open: output conductance alone
vo4 o4 cm dc 0 ac 0
vo4p o4 o4p dc 0
vo4n o4 o4n dc 0
l4 cmo4 cmi4 1e6
c4 cmi4 0 1
x4 cm cm o4p o4n cmo4 cmi4 vdda 0 tournel_amp
.control
save outp outn inp inn xp xn sp sn outsp outsn vcm vdda i(vm1) i(vjp) i(vjn) i(vo2p) i(vo3p) i(vo4p)
tran 1n 2u
meas tran iavg avg i(vm1) from=1.8u to=2u
meas tran vop avg v(outp) from=1.8u to=2u
meas tran von avg v(outn) from=1.8u to=2u
meas tran vrep avg v(vcm) from=1.8u to=2u
meas tran vrail avg v(vdda) from=1.8u to=2u
let idd_ua = abs(iavg)*1e6
let cm_err_mv = ((vop+von)/2 - vrep)*1e3
let vdda_v = vrail
print idd_ua cm_err_mv vdda_v
* ac1: dm voltage injection, and the closed integrator; ac2: dm current injection; ac3: the cm duts
alter @vsp[acmag] = 0.5
alter @vsn[acmag] = 0.5
ac dec 40 1e3 1e10
alter @vjp[acmag] = 0
alter @vjn[acmag] = 0
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @ijp[acmag] = 0.5
alter @ijn[acmag] = 0.5
ac dec 40 1e3 1e10
alter @ijp[acmag] = 0
alter @ijn[acmag] = 0
alter @vi2[acmag] = 1
alter @vo3[acmag] = 1
alter @vo4[acmag] = 1
ac dec 20 1e3 1e10
let gmcm = -i(vo2p)
let gtot = -i(vo3p)
let gout = -i(vo4p)
meas ac gmcm_a find gmcm at=1e3
meas ac gtot_a find gtot at=1e3
meas ac gout_a find gout at=1e3
let gm_cm_us = abs(gmcm_a)*1e6
let g_cmfb_us = (abs(gtot_a) - abs(gout_a))*1e6
print gm_cm_us g_cmfb_us
setplot ac1
let vid = v(inp)-v(inn)
let a = (v(outp)-v(outn))/vid
let adb = db(a)
meas ac adc_db find adb at=1e3
meas ac ugb when adb=0 fall=last
let ugb_mhz = ugb/1e6
* closed integrator against -1/(s r c)
let hcl = (v(outsn)-v(outsp))/(v(sp)-v(sn))
let rcl = -hcl*j(2*pi*real(frequency)*20k*12.7p)
let cldb = db(rcl)
meas ac cl_1mhz_db find cldb at=1e6
meas ac cl_5mhz_db find cldb at=5e6
meas ac cl_9mhz_db find cldb at=9e6
let tv = -(v(xp)-v(xn))/vid
setplot ac2
let ti = (1 - (i(vjn)-i(vjp)))/(i(vjn)-i(vjp))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let tre = real(t)
let tim = imag(t)
let f = real(frequency)
let np = length(f)
* turns of 1 + t about the origin from the sweep's bottom to its top, in half turns: the counter-clockwise
* encirclements of -1 by t over the nyquist contour, which equal t's right-half-plane poles when the closed
* loop is stable
let turn = cph(1 + t)
let encirclements = (turn[np-1] - turn[0])/pi
print encirclements
* the last 0 db crossing of t, falling
let ku = 0
let k = 1
while k < np
  if tdb[k-1] >= 0
    if tdb[k] < 0
      let ku = k
    end
  end
  let k = k + 1
end
if ku > 0
  let x = tdb[ku-1]/(tdb[ku-1]-tdb[ku])
  let fu = exp(ln(f[ku-1]) + x*(ln(f[ku])-ln(f[ku-1])))
  let phu = tph[ku-1] + x*(tph[ku]-tph[ku-1])
  let phw = phu - 360*floor((phu+180)/360)
  let pm_deg = 180 - abs(phw)
  let loop_ugf_mhz = fu/1e6
  print pm_deg loop_ugf_mhz
* every 180 deg crossing (t real and negative): the largest loop gain below fu, else the first one above it
* (minus the gain margin); the margin alone cannot see an encirclement, this figure does
  let nb = 0
  let gb = -1000
  let fb = 0
  let na = 0
  let ga = 0
  let fa = 0
  let k = 1
  while k < np
    if tim[k-1]*tim[k] < 0
      let x = tim[k-1]/(tim[k-1]-tim[k])
      if tre[k-1] + x*(tre[k]-tre[k-1]) < 0
        let g = tdb[k-1] + x*(tdb[k]-tdb[k-1])
        let fc = exp(ln(f[k-1]) + x*(ln(f[k])-ln(f[k-1])))
        if fc < fu
          if g > gb
            let gb = g
            let fb = fc
          end
          let nb = nb + 1
        else
          if na eq 0
            let ga = g
            let fa = fc
          end
          let na = na + 1
        end
      end
    end
    let k = k + 1
  end
  if nb > 0
    let gain_at_180_db = gb
    let f180_mhz = fb/1e6
    print gain_at_180_db f180_mhz
  else
    if na > 0
      let gain_at_180_db = ga
      let f180_mhz = fa/1e6
      print gain_at_180_db f180_mhz
    end
  end
end
* the closed integrator's peak below fu (above it the ratio is the direct feedthrough), t/(1+t)'s beside it
if ku > 0
  let tcl = db(t/(1+t))
  let tclm = tcl[0]
  let kp = 0
  let k = 1
  while f[k] < fu
    if ac1.cldb[k] > ac1.cldb[kp]
      let kp = k
    end
    if tcl[k] > tclm
      let tclm = tcl[k]
    end
    let k = k + 1
  end
  let cl_peak_db = ac1.cldb[kp]
  let cl_peak_mhz = f[kp]/1e6
  let tcl_peak_db = tclm
  print cl_peak_db cl_peak_mhz tcl_peak_db
end
setplot ac1
print adc_db ugb_mhz cl_1mhz_db cl_5mhz_db cl_9mhz_db
.endc
.end
