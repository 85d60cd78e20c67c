# Wake-up under mismatch against the aim of 1.0 us, attempt 3

**Tried.** Attempt 2 with stage 1's input cells in l2w too.

**Run.** Run S6, `make signoff` of 2026-12-25 on it.

| corner | mean + 3 sigma (us) |
|---|---|
| tt | 0.802 |
| ss_cold | 0.893 |
| fs_hot | 0.800 |

The amplifier's own rows held (47.9 MHz loop crossing at tt, 41.0 at ff_hot; 51.3 dB at fs_hot; 94 to 101 deg) and
the ripple stayed within 0.574 dB.

**Why it was not kept.** Integrator 2's CM step then settled in 499.6 ns at fs_hot against the 250 ns of
cmstep_settle (110 to 195 ns at the other corners), and the model's fit of the amplifier's y21 over 4 MHz found no
inverting zero (g/wz -1.07e-9 s), so model_edge and model_wide_edge gave no value and the planted resistor fault
could catch nothing. l2w trips 2 (ff_hot) to 39 mV (ss_cold) below l1 on each corner's vdda, so stage 1 sits below
stage 2's trip; how that slows the CM step, and which term of y21 the fit lost, was not traced. An l2w of l1's
trip point and a fit that takes stage 1's pole are the next steps.
