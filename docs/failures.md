# Design failures

Each failure met while designing Tournel: what failed, its cause, its fix. Figures are schematic simulations
in ngspice on the kit's models; the run that gave each is named.

## Amplifier (tournel_amp), first cut

- **Integrator phase margin 10 degrees** with a 0.8 pF feedforward capacitor and a 0.3 pF Miller capacitor
  (amplifier bench in the integrator, tt). Cause: the pole at the output stage's input (about 6 MHz) and the
  output pole both lay below the frequency where the feedforward takes over. Fix: a 3 pF feedforward capacitor
  alone, from each input to the output stage's input, puts the doublet near 10 MHz: 83 degrees.
- **Feedforward inverter as compensation.** An inverter from each input straight to the output passed common
  mode with a gain of one: gm_cm rose to 650 uS and the unity-gain bandwidth was only 20 to 27 MHz (amplifier
  bench, tt). Cause: that path has no CM rejection. Fix: dropped for the capacitive feedforward above.
- **CMFB loop phase margin 43 to 51 degrees** with RC-CC of 2 to 5 kohm and 0.2 to 0.5 pF (amp_cmloop bench,
  five corners). Cause: the compensation zero sat above the crossover. Fix: 40 kohm with 0.12 pF: 90 to 100
  degrees.
- **Power-down current 31 uA** with one footer for the whole amplifier (power-down deck, ff_hot). Cause: vdd
  reached the loads through the parked nodes, the diode-connected NMOS, the shared footer and the output NMOS.
  Fix: a separate footer for the output stages: 380 nA.
- **Power-down current 380 nA per amplifier**, over 1 uA for three (ff_hot). Cause: off-state leakage of the
  LVT output PMOS into the loads. Fix: an hvt header over the output stages: 22.9 nA.
- **DC gain 28 to 34 dB against the architecture's 50 dB, and 545 uA against its 370 uA** (amplifier bench,
  five corners). Cause: with cross/diode <= 0.8 and inner-stage CM gain < 0.5, an inner stage's DM gain is at
  most about 3.3 (DM/CM ratio at most 9 with output conductance), and the output stage gives about 6 into
  6.7 kohm: about 36 dB at best. Every inverter at its trip point carries the unit cell's density (34 uA per um
  of NMOS width at tt), so the inner stages cost about 55 uA a side each. Fix: see the second round below.

## Capacitor bank (tournel_capbank)

- **ngspice "could not find a valid modelname"** for the LVT PMOS switches drawn at L = 0.15 um. Cause:
  pfet_01v8_lvt is binned from L = 0.35 um only. Fix: the PMOS of every transmission gate at L = 0.35 um, made
  wider (6 um for the units, 12 um for the reset) to keep the on-resistance.

## Filter network

- **Centre-code edge 0.887 MHz with the first-cut amplifier and a 210 ohm phase-lead resistor** (lead's
  passband command at tt, 27 C, 1.8 V; code 0 then gave 1.013 MHz). Cause: the amplifier's 33 dB of DC gain
  lowers the edge about 7 %, and a phase-lead resistor sized for 60 MHz over-corrected a 50 MHz amplifier.
  Fix: the phase-lead resistor and the capacitor scale are tuned to the amplifier in use (design notes, "Trim
  centring").
