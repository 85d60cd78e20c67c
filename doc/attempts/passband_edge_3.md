# Passband edge at the RC corners, attempt 3

**Tried.** Every inverter on the regulated rail vdda, whose servo replica holds the unit cell at 5 uA at every
corner, so the amplifiers no longer follow the supply and the process; no phase-lead resistor; eight graded trim
codes, each unit a fixed share of the capacitance below it, tt on code 3 (design review F10, revised). First with
units of 5 % (codes 0.864 to 1.216 of code 3), then of 4.9 % (0.866 to 1.211), so that no step passes 5 % at the
cap-high corner.

**Runs.** Run S3 (5 % units, amplifier extracted) and run S4 (4.9 % units, res_high_po at 1.41 um, amplifier
extracted), each `signoff run` of the channel at five corners.

| corner | code | run S3, -40 / 85 C (MHz) | run S4, -40 / 85 C (MHz) |
|---|---|---|---|
| ss_cold | 0 | 0.893 / 0.880 | 0.888 / 0.874 |
| ff_hot | 7 | 1.104 / 1.118 | 1.113 / 1.127 |

tt, sf_cold and fs_hot met at both temperatures in both runs. At 27 C and 1.8 V the centre code reads 0.768 MHz
at ss_cold and 1.367 at ff_hot (run S3).

**Why it cannot close.** At 27 C and 1.8 V ss_cold needs 0.81 and ff_hot 1.31 of tt's capacitance, a span of
x1.62. Eight codes of at most 5 % a step span at most x1.407 (x1.398 at 4.9 %), so with tt centred both extremes
stay about 6 % outside the row at 27 C (ss_cold low, ff_hot high), and the drift of the resistors and the
amplifiers with temperature adds up to about 1 % more. Centring the codes elsewhere moves the miss from one
extreme to the other. Only a wider trim than the specification's three bits of at most 5 % could close it.
