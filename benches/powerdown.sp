tournel powerdown
* mean over the last of 2 us, after the nodes have discharged; the reference has its own supply.
* code 7, every unit on: ff_hot's own code, and the most complement inverters with their pfet off
.include ../spice/tournel_filter.spice
.include fixture.spice
ven en 0 0
vsig vdiff 0 0
.save i(vdd) i(vref) v(vdd) v(trim0) v(trim1) v(trim2) v(xf.xcore.th6)
.tran 10n 2u
.control
alterparam code = 7
reset
run
meas tran ipd_avg avg i(vdd) from=1u to=2u
meas tran iref_avg avg i(vref) from=1u to=2u
meas tran trim0_v avg v(trim0) from=1u to=2u
meas tran trim1_v avg v(trim1) from=1u to=2u
meas tran trim2_v avg v(trim2) from=1u to=2u
meas tran th6_v avg v(xf.xcore.th6) from=1u to=2u
meas tran vdd_v avg v(vdd) from=1u to=2u
* the code on the trim pins, and the top unit's bit: else no current is printed, and the row fails
let code_run = (4*trim2_v + 2*trim1_v + trim0_v)/vdd_v
let th6_share = th6_v/vdd_v
print code_run th6_share
let ipd_ua = -ipd_avg*1e6
let iref_ua = -iref_avg*1e6
if abs(code_run - 7) < 0.01 & th6_share > 0.99
  print ipd_ua
else
  echo "powerdown: the trim pins do not carry code 7"
end
print iref_ua
.endc
.end
