# Passband edge at the RC corners, attempt 2

**Tried.** The first cut's amplifiers on vdd, with the fixed phase-lead resistor replaced by one that tracks the
amplifier: an LVT NMOS (gate at vdd) in parallel with an LVT PMOS (gate at vss) in triode, L = 0.5 um like the
amplifier's cells, so that its resistance follows the inverters' overdrive. Widths for about 160 to 500 ohm at tt.

**Run.** A tuning sweep of the whole channel on its schematic (2026-12-24), centre code, the RC at its typical
corner, at 27 C and 1.8 V and at -40 C and 1.62 V. No sign-off run was made of it.

| process | rise of the edge from 27 C, 1.8 V to -40 C, 1.62 V | ripple at -40 C, 1.62 V |
|---|---|---|
| ss | +1.0 to +6.2 % | 0.79 to 1.17 dB |
| sf | +9.3 to +12.6 % (more lead gave more rise) | |

The sweep held the RC typical, so it gives no edge at ss_cold's high RC or ff_hot's low RC after trim: the
tracking lead changes only the amplifiers' share of the edge, and the capacitance that ss_cold and ff_hot need
from the trim is the same as in attempt 1.

**Why it cannot close.** The RC corners alone need 0.79 (ss_cold) and 1.32 (ff_hot) of tt's capacitance at 27 C,
a span of x1.68, while eight codes of at most 5 % a step span x1.407. No lead, fixed or tracking, moves the
capacitance the codes reach. Dropped, with no gain at sf_cold either.
