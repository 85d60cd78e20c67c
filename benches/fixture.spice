* The specification's bench around one Tournel channel, shared by the decks that include it.
* Each deck drives `vdiff` (the differential source voltage, volts) and `en`, and may set .param code.
* - source: 500 ohm a side from VCM +/- vdiff/2, its common mode taken from the filter's VCM pin through an
*   ideal unity buffer (the buffer output `cm`)
* - reference: 10 uA into iref from the bench's own supply (vref), so it never counts as the filter's current;
*   it is present from the start, or from .param tref on (a 1 ns ramp), for the lateref deck
* - loads: each output 2 pF to vss and 20 kohm to VCM (the buffer)
* - trim: code = 4 trim2 + 2 trim1 + trim0, static pins at a rail
.param code = 3
.param tref = 0
vdd vdd 0 {vdd}
vref rsup 0 {vdd}
biref rsup iref i={10u*min(max((time-tref)/1n+1, 0), 1)}
vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2 0 {vdd*floor(code/4)}
ebuf cm 0 vcm 0 1
esrcp sp cm vdiff 0 0.5
esrcn sn cm vdiff 0 -0.5
rsrcp sp inp 500
rsrcn sn inn 500
xf inp inn outp outn vcm iref en trim0 trim1 trim2 vdd 0 tournel_filter
rlp outp cm 20k
rln outn cm 20k
clp outp 0 2p
cln outn 0 2p
