* tournel_filter: one Tournel channel (I; Q is an identical instance). Pins as in the architecture:
* inp inn (differential input, at VCM), outp outn (differential output), vcm (the replica's trip voltage, an
* output for the source's common mode), iref (10 uA reference into the pin), en (high = on), trim2..0 (static
* capacitor trim, code 3 is the centre), vdd vss.
.include tournel_core.spice
.subckt tournel_filter inp inn outp outn vcm iref en trim0 trim1 trim2 vdd vss
* each integrator's CMFB loop is closed here: transimpedance output into its own CM transconductor
xcore inp inn outp outn vcm iref en trim0 trim1 trim2 vdd vss c1 c1 c2 c2 c3 c3 tournel_core
.ends tournel_filter
