# Wake-up under mismatch against the aim of 1.0 us, attempt 1

**Tried.** The revised amplifier (design notes, section 5): every a/b pair of cells in common centroid, an input
stage of ten L = 1 fingers (two-finger cells of l1), stage-1 loads of l1 cells.

**Run.** Run S7, `make signoff` of 2026-12-25 (run S5 gave the same figures), 20 fixed-seed mismatch samples a
corner, the amplifier extracted.

| corner | mean (us) | sigma (us) | mean + 3 sigma (us) | greatest (us) |
|---|---|---|---|---|
| tt | 0.567 | 0.169 | 1.075 | 0.852 |
| ss_cold | 0.631 | 0.203 | 1.240 | 0.972 |
| fs_hot | 0.509 | 0.169 | 1.016 | 0.789 |

**Why it does not close.** The samples split between a wake-up at the release (0.29 to 0.37 us), where the offsets'
step stays within 5 mV, and one 0.4 to 0.6 us later, where it rings down on the complex poles; the split makes
sigma large. Stage 1's l1 cells, an NMOS of 0.5 um^2 each, set most of the offset.
