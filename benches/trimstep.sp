tournel trim steps
* each bank at every code, a copy a code with its thermometer wired as the logic decodes it (code k: th0 to
* th(k-1) high): c1's and c3's size (12.7 pf, l) and c2's (8.73 pf, s), where the units are smallest. a is held
* at vcm through the copy's own switches, b driven; the capacitance by ac at 0.5 mhz, and the largest step
* between adjacent codes of one bank
.include supplies.spice
ven en 0 {vdd}
xbias iref en vdda vcm iset ok vdd 0 tournel_bias
xrail iset en vdda vdd 0 tournel_rail
vb b cm dc 0 ac 1
vrst rst 0 0
vrstb rstb 0 {vdd}
vl0 l0 cm dc 0
xl0 l0 b 0 0 0 0 0 0 0 rst rstb vdd 0 tournel_capbank c=12.70p
vl1 l1 cm dc 0
xl1 l1 b vdd 0 0 0 0 0 0 rst rstb vdd 0 tournel_capbank c=12.70p
vl2 l2 cm dc 0
xl2 l2 b vdd vdd 0 0 0 0 0 rst rstb vdd 0 tournel_capbank c=12.70p
vl3 l3 cm dc 0
xl3 l3 b vdd vdd vdd 0 0 0 0 rst rstb vdd 0 tournel_capbank c=12.70p
vl4 l4 cm dc 0
xl4 l4 b vdd vdd vdd vdd 0 0 0 rst rstb vdd 0 tournel_capbank c=12.70p
vl5 l5 cm dc 0
xl5 l5 b vdd vdd vdd vdd vdd 0 0 rst rstb vdd 0 tournel_capbank c=12.70p
vl6 l6 cm dc 0
xl6 l6 b vdd vdd vdd vdd vdd vdd 0 rst rstb vdd 0 tournel_capbank c=12.70p
vl7 l7 cm dc 0
xl7 l7 b vdd vdd vdd vdd vdd vdd vdd rst rstb vdd 0 tournel_capbank c=12.70p
vs0 s0 cm dc 0
xs0 s0 b 0 0 0 0 0 0 0 rst rstb vdd 0 tournel_capbank c=8.73p
vs1 s1 cm dc 0
xs1 s1 b vdd 0 0 0 0 0 0 rst rstb vdd 0 tournel_capbank c=8.73p
vs2 s2 cm dc 0
xs2 s2 b vdd vdd 0 0 0 0 0 rst rstb vdd 0 tournel_capbank c=8.73p
vs3 s3 cm dc 0
xs3 s3 b vdd vdd vdd 0 0 0 0 rst rstb vdd 0 tournel_capbank c=8.73p
vs4 s4 cm dc 0
xs4 s4 b vdd vdd vdd vdd 0 0 0 rst rstb vdd 0 tournel_capbank c=8.73p
vs5 s5 cm dc 0
xs5 s5 b vdd vdd vdd vdd vdd 0 0 rst rstb vdd 0 tournel_capbank c=8.73p
vs6 s6 cm dc 0
xs6 s6 b vdd vdd vdd vdd vdd vdd 0 rst rstb vdd 0 tournel_capbank c=8.73p
vs7 s7 cm dc 0
xs7 s7 b vdd vdd vdd vdd vdd vdd vdd rst rstb vdd 0 tournel_capbank c=8.73p
.save i(vl0) i(vl1) i(vl2) i(vl3) i(vl4) i(vl5) i(vl6) i(vl7) i(vs0) i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vs6) i(vs7)
.ac lin 1 500k 500k
.control
run
let w = 2*pi*500e3
let cl = vector(8)
let cl[0] = imag(i(vl0))/w*1e12
let cl[1] = imag(i(vl1))/w*1e12
let cl[2] = imag(i(vl2))/w*1e12
let cl[3] = imag(i(vl3))/w*1e12
let cl[4] = imag(i(vl4))/w*1e12
let cl[5] = imag(i(vl5))/w*1e12
let cl[6] = imag(i(vl6))/w*1e12
let cl[7] = imag(i(vl7))/w*1e12
let cs = vector(8)
let cs[0] = imag(i(vs0))/w*1e12
let cs[1] = imag(i(vs1))/w*1e12
let cs[2] = imag(i(vs2))/w*1e12
let cs[3] = imag(i(vs3))/w*1e12
let cs[4] = imag(i(vs4))/w*1e12
let cs[5] = imag(i(vs5))/w*1e12
let cs[6] = imag(i(vs6))/w*1e12
let cs[7] = imag(i(vs7))/w*1e12
let steps_l = 100*(cl[1,7]/cl[0,6] - 1)
let steps_s = 100*(cs[1,7]/cs[0,6] - 1)
let c_l_code3_pf = cl[3]
let c_s_code3_pf = cs[3]
let step_l_max_pct = vecmax(steps_l)
let step_s_max_pct = vecmax(steps_s)
let step_min_pct = min(vecmin(steps_l), vecmin(steps_s))
let trim_step_pct = max(step_l_max_pct, step_s_max_pct)
print c_l_code3_pf c_s_code3_pf step_l_max_pct step_s_max_pct step_min_pct
print trim_step_pct
.endc
.end
