tournel supplyramp
* en tied to vdd while vdd ramps up from zero at 0.18 v/us (1.8 v in 10 us, a regulator's soft start), zero
* input; the reference is present from the start, so only the supply can hold ok back.
* benches/supplyramp_post.py reads supplyramp.raw
.include ../spice/tournel_filter.spice
vdd vdd 0 pwl(0 0 {vdd/0.18e6} {vdd})
ven en vdd 0
vref rsup 0 {vdd}
iref rsup iref dc 10u
* code 3
vtrim0 trim0 vdd 0
vtrim1 trim1 vdd 0
vtrim2 trim2 0 0
ebuf cm 0 vcm 0 1
rsrcp cm inp 500
rsrcn cm inn 500
xf inp inn outp outn vcm iref en trim0 trim1 trim2 vdd 0 tournel_filter
rlp outp cm 20k
rln outn cm 20k
clp outp 0 2p
cln outn 0 2p
.save v(outp) v(outn) v(vdd) v(xf.xcore.rstb)
.tran 2n 13.5u
.control
run
set filetype=binary
write supplyramp.raw v(outp) v(outn) v(vdd) v(xf.xcore.rstb)
.endc
.end
