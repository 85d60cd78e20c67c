# Passband edge at the RC corners, attempt 1

**Tried.** The first cut: every inverter of the amplifiers on vdd (no regulated rail), a fixed res_high_po
phase-lead resistor in series with each integrating capacitor (200 ohm, 291 ohm with C2) tuned at tt, and eight
trim codes of at most 5 % a step. The code is chosen at each process corner at 27 C and 1.8 V, then held.

**Run.** Run S1, the first cut's sign-off of 2026-12-24 (the whole channel on its schematic).

| corner | code | -40 C (MHz) | 85 C (MHz) |
|---|---|---|---|
| ss_cold | 0 | within 0.94 to 1.06 | within 0.94 to 1.06 |
| ff_hot | 7 (the last) | 1.083 | within 0.94 to 1.06 |

The run's open items name only the figures that missed, so ss_cold's and ff_hot's 85 C edges were not recorded
apart from their being inside the row. sf_cold missed too (1.104 MHz at -40 C).

**Why it cannot close.** ss_cold met only because its amplifiers, on vdd at 1.62 V, lost about 40 % of their
bandwidth, which raised the ladder's Q and lifted its edge by as much as its high RC lowered it. ff_hot's low RC
needs more capacitance than the last code gives. The amplifiers' drift with supply and temperature also broke
sf_cold, so the next attempt aimed at that drift.
