* The bench's supplies around a Tournel channel or its blocks, shared by fixture.spice and integrators.spice.
* - supply vdd at the corner's {vdd}
* - reference: 10 uA into iref from the bench's own supply (vref), so it never counts as the filter's current;
*   it is present from the start, or from .param tref on (a 1 ns ramp), for the lateref deck
* - trim: code = 4 trim2 + 2 trim1 + trim0, static pins at a rail (.param code, the centre code 3 by default)
* - VCM copied by an ideal unity buffer to `cm`, for the source's common mode and the loads' return
.param code = 3
.param tref = 0
vdd vdd 0 {vdd}
vref rsup 0 {vdd}
biref rsup iref i={10u*min(max((time-tref)/1n+1, 0), 1)}
vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2 0 {vdd*floor(code/4)}
ebuf cm 0 vcm 0 1
