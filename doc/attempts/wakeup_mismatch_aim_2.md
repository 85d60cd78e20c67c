# Wake-up under mismatch against the aim of 1.0 us, attempt 2

**Tried.** Attempt 1's amplifier with stage 1's loads (diode, cross and the l1 margin diode) in a cell of L = 2 and
twice l1's widths (Wp 5.6, Wn 1.0 um, l2w): four times the area at l1's W/L. The input cells stayed l1.

**Run.** `signoff sim signoff/tournel.toml amp wakeup passband --corner ss_cold`, 2026-12-25, drawn, 20 samples.

| corner | mean + 3 sigma (us) | loop crossing (MHz) | DC gain (dB) | ripple (dB) |
|---|---|---|---|---|
| ss_cold | 0.971 | 63.1 | 69.8 | 0.555 to 0.560 |

**Why it was not kept.** Run only at ss_cold; the input cells' offset was left as it was, and attempt 3 took both.
