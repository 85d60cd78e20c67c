* supply: enabled supply current of the channel, settled, from a transient (row supply_current). The bench's
* 10 uA reference comes from its own source (vref) and is not counted. EN rises at 10 ns; the figure is the
* mean of the vdd source's current from 2 us to 3 us, after wake-up.
.include ../spice/tournel_filter.spice
.include fixture.spice
ven en 0 pulse(0 {vdd} 10n 1n 1n 1 2)
vsig vdiff 0 0
.save i(vdd)
.tran 5n 3u
.control
run
meas tran idd_avg avg i(vdd) from=2u to=3u
let idd_ma = -idd_avg*1000
print idd_ma
.endc
.end
