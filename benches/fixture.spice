* The specification's bench around one Tournel channel, shared by the decks that include it.
* Each deck drives `vdiff` (the differential source voltage, volts) and `en`, and may set .param code (and
* .param tref, the reference's arrival).
* - source: 500 ohm a side from VCM +/- vdiff/2, its common mode taken from the filter's VCM pin through an
*   ideal unity buffer (the buffer output `cm`)
* - loads: each output 2 pF to vss and 20 kohm to VCM (the buffer)
* - supplies, reference, trim pins and the VCM buffer: supplies.spice
.include supplies.spice
esrcp sp cm vdiff 0 0.5
esrcn sn cm vdiff 0 -0.5
rsrcp sp inp 500
rsrcn sn inn 500
xf inp inn outp outn vcm iref en trim0 trim1 trim2 vdd 0 tournel_filter
rlp outp cm 20k
rln outn cm 20k
clp outp 0 2p
cln outn 0 2p
