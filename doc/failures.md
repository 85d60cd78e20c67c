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
  of NMOS width at tt), so the inner stages cost about 55 uA a side each. Three such amplifiers and the bias
  (1.74 mA) break the specification's 1.5 mA supply row. Fix: see the next two entries.

## Amplifier, second and third cuts

- **Cells below 0.42x have no model** ("could not find a valid modelname" at W = 0.3 um). Cause: the kit bins
  nfet_01v8_lvt from W = 0.42 um. Fix: the inner stages' inverters are stacked half cells (each device split
  into two L = 0.5 um devices in series at the same W), about 0.45x the current of the plain cell of that W.
- **Integrator phase margin 43 degrees at 44 dB of gain** (cross/diode 0.8 in both inner stages). Cause: the
  slower first inner node made the main and feedforward paths partly cancel near 50 MHz. Fix: cross/diode 0.7
  in the first stage and a 4 pF feedforward capacitor.
- **Common-mode latch of the whole channel** with the second cut (inner drivers larger than their loads, inner
  CM gain 0.77 and 0.84, 39.7 dB, 413 uA). The channel's DC operating point at tt had a second solution with
  integrators 1 and 3 at 1.31 and 1.41 V and integrator 2 at 0.18 V (operating-point run of the whole
  channel from ngspice's default guess, and from a latched guess). Cause: crossed wires at integrator 2 invert
  DM but never CM, so integrators 1-2 and 2-3 close positive CM loops; their small-signal gain is tiny, but once
  an amplifier's input CM moves a few hundred mV its inner stages passed the CM on, its output stage overpowered
  its CMFB transconductor and the loop gain passed one (largest slope of output CM against input CM 3.45).
  Fix: inner stages back to CM gain < 0.5 (0.44 to 0.48 at every corner, stacked half cells for DM gain 3.2)
  and CM transconductor cascodes twice as wide, so its current is not cascode-limited (slope 0.9 to 1.24): no
  second operating point at any corner. Guard: the latch bench (row no_cm_latch), which reads 704 mV on the
  second cut and under 1 mV on the third at tt.
- **Single-finger cells shift the trip point**: a 2x cell as one finger trips 11 mV low and a 0.5x cell 7 mV
  low at sf_cold (amplifier bench). Cause: the kit's narrow-width bins. Fix: unit-width fingers and 0.6x
  detectors.
- **CMFB transconductor weak at ss_cold and fs_hot**: at 1.62 V the cascoded transconductor balanced 300 to
  600 mV from VCM. Fix: 0.6x transconductor (second cut), then cascodes 2x wide (third cut).

## Bias and logic (tournel_bias, tournel_ctrl)

- **Power-down current 459 nA at ff_hot, 582 nA at fs_hot** (bias bench). Cause: an LVT pass switch on vbn
  (vbn parked at vss, the resistor string at vdd) leaked about 530 nA. Fix: no pass switches; vcm, vbn and vbp
  all park at vdd: 10 nA for bias and logic.
- **Off-state leakage of the bias's logic and delay source.** Cause: standard pfet logic leaked 17 nA per um at
  fs_hot, and the LVT delay source leaked into the held capacitor. Fix: hvt pfets in the logic and a series
  hvt switch on the delay source.
- **`ok` too early** (0.32 us at tt): delay capacitor raised from 1.15 to 1.62 pF (0.47 us at tt).
- **rst/rstb release skew of 250 to 360 ps at the cold corners** (bias bench, rst_skew_ps). Cause: an extra
  inverter stage and the NMOS/PMOS imbalance on 1 pF edges. Fix: stronger drivers and pre-driver with a
  cross-coupled inv_4 pair between the rails: -63 to +70 ps.
- **Reference-present threshold 0.3 uA at ss_cold.** Fix: threshold device widened from 0.5 to 0.8 um.
- **Replica footer at the wrong current density**: a first replica footer sized for 30 uA per um dropped
  23 mV at tt and 40 mV at ff_hot (bias bench), against the amplifier's footer that drops 1.8 mV (F8). Fix: the
  replica's footer is 26 um, the amplifier's density (2.2 uA per um at ff_hot).

## Capacitor bank (tournel_capbank)

- **ngspice "could not find a valid modelname"** for the LVT PMOS switches drawn at L = 0.15 um. Cause:
  pfet_01v8_lvt is binned from L = 0.35 um only. Fix: the PMOS of every transmission gate at L = 0.35 um, made
  wider (6 um for the units, 12 um for the reset) to keep the on-resistance.

## Filter network

- **Passband edge over supply and temperature** (row passband_edge, RC-typical corners). The code is chosen at
  27 C and 1.8 V; the inverter amplifiers then lose about 40 % of their bandwidth at 1.62 V and -40 C (amplifier
  bench: 51 MHz at tt, 31 to 32 MHz at sf_cold and ss_cold), which raises the Q of the ladder's complex poles.
  Attempts, each on the whole channel at schematic level:
  1. A fixed res_high_po phase-lead resistor of 200 ohm (291 ohm with C2), tuned at tt (sign-off run of
     2026-12-24): sf_cold 1.104 MHz at -40 C and 1.029 at 85 C after a code chosen at 1.012; ff_hot 1.083 at
     -40 C with the trim at its last code; ripple 0.78 to 1.17 dB at ss_cold and sf_cold. Kept.
  2. A phase-lead resistor that tracks the amplifier: an LVT NMOS (gate at vdd) in parallel with an LVT PMOS
     (gate at vss) in triode, L = 0.5 um like the amplifier's cells, whose resistance follows the inverters'
     overdrive (tuning sweep of the whole channel, centre code, RC typical, widths for about 160 to 500 ohm at tt): the edge's
     rise from 27 C, 1.8 V to -40 C, 1.62 V stayed at +9.3 to +12.6 % at sf (more lead gave more rise there) and
     +1.0 to +6.2 % at ss; ripple at ss -40 C, 1.62 V 0.79 to 1.17 dB. No better on the binding row at sf_cold;
     dropped.
  3. The amplifiers on a regulated rail (every inverter at the unit cell's current at every corner) and a
     trim of eight graded codes, each unit 5 % of the capacitance below it, tt on code 3 (0.864 to 1.216 of tt's
     capacitance; design-review F10 revised), with no phase-lead resistor (run S2, amplifier extracted): tt,
     sf_cold and fs_hot met at both temperatures (0.970 to 1.056 MHz); ss_cold on code 0 reads 0.893 MHz at
     -40 C and 0.880 at 85 C, ff_hot on code 7 1.104 and 1.118 MHz. Its code 3 reads 0.768 and 1.367 MHz at
     27 C: the RC corners need 0.81 and 1.31 of tt's capacitance, the codes reach 0.864 and 1.216.
  After three attempts the row is out of reach at ss_cold and ff_hot with the trim the specification allows
  (at most 5 % a step, three bits): listed in the open items with its best figures.

- **Centre-code edge 0.887 MHz with the first-cut amplifier and a 210 ohm phase-lead resistor** (the
  passband command at tt, 27 C, 1.8 V; code 0 then gave 1.013 MHz). Cause: the amplifier's 33 dB of DC gain
  lowers the edge about 7 %, and a phase-lead resistor sized for 60 MHz over-corrected a 50 MHz amplifier.
  Fix: the phase-lead resistor and the capacitor scale are tuned to the amplifier in use (design notes, "Trim
  centring").

## Second revision: the regulated rail (tournel_rail)

- **vdda 41 mV below the servo replica at ss_cold** with plain 1:2 mirrors at L = 1 um in the error amplifier
  (rail bench, stand-in loads). Cause: the output mirrors' vds follow the pass gate (0.37 V at ss_cold, 1.11 V
  at ff_hot) while their diodes sit near 0.8 V, a 6 % ratio error, which the degenerated input pair turns into
  about 40 mV. L = 4 left -16 / +8.5 mV and cost the margin and the wake-up. Fix: wide-swing cascoded mirrors:
  -2.9 to +1.3 mV at the five corners.
- **The cascode bias starved the mirrors** when its branches were halved with the same diodes: -27 mV at
  ss_cold, +14 mV at ff_hot (rail bench). Fix: bias diodes at the cascodes' current density (L = 4 and 8).
- **Wake-up 0.29 to 0.37 us after EN against 0.3** with the bias and three real amplifiers (rail bench, 0.52 pF
  Miller capacitor, 100 kohm between the pair's sources). Cause: the loop starts only when iset arrives (0.13 to
  0.17 us), then slews the gate and crosses over at only 2.1 to 4.4 MHz with the real load. Fix: 0.2 pF and
  65 kohm: crossover 5.4 to 10.8 MHz, 0.23 to 0.27 us (run S2). A smaller capacitor overshoots by 2 to 5 %,
  and the overshoot decays with the amplifiers' current while VCM settles, which sets the last crossing of the
  1 % band; a start-up kick on the pass gate (0.39 pF) and twice the cascode bias were tried and dropped.
- **Wake-up 0.33 us at ss_cold with a 0.8 pF Miller capacitor** (rail bench, stand-in loads). Cause: crossover
  at 1.3 MHz there, the pass device in triode at 0.13 V. Fix: 0.52 pF: 2.0 MHz and 0.19 us.
- **A single wide device as the amplifiers' stand-in drew 364 uA at ss_cold and 297 uA at ff_hot** against 330
  from 66 unit cells. Cause: the kit's narrow-width terms make a unit finger unlike a slice of a wide device.
  Fix: the rail bench now carries the real amplifiers.
- **The first margin bench linearised the rail in power-down**, since pdb started low for the wake-up
  transient. Fix: a second, always-enabled copy of the rail carries the Tian probe.
- **vdda settled in 2.1 us in the bias bench** (tt), with only the VCM replica on the rail. Cause: with 5 uA of
  load the pass device sits in weak inversion and the output pole is far below the crossover it has with the
  amplifiers. Fix: the bias bench carries three amplifiers on vdda, as the channel does.

## Second revision: the bias on the rail (tournel_bias)

- **A plain PMOS mirror for iset lost up to 30 % at ss_cold** with 0.125 V across its output, and an LVT one
  gained 43 % at ff_hot (operating points). Fix: the diode's cascode takes its gate from a diode hung from iset,
  so the reference device's drain follows iset and both see the same vds.
- **A second operating state at 17 to 21 uA** (ss_cold and sf_cold, operating point and transient). Cause: the
  reference drain sat 44 mV above iset, since 1 um and 30-finger devices differ by 67 mV in vsg at one current
  density. Fix: whole units of one device and a deliberate -15 mV offset: only the 10 uA state remains.
- **iset +1.5 % at tt and +5 % at ff_hot** from the sink's drain voltage. Fix: self-cascode units: 9.91 to
  10.10 uA over the corners (bias bench).
- **ngspice stopped with "Pclm is not positive"** for a 0.42/20 um standard PMOS at ss. Fix: two L = 8 devices in
  series.
- **The reference-present check failed at ff_hot** (threshold above the copy). Fix: threshold 0.36 to 1.07 uA
  against a 2 uA copy.
- **Power-down 151 nA at fs_hot** through the LVT delay detector. Fix: an hvt header, gated off in power-down.
- **ok spread 0.55 to 0.73 us** with a plain discharge copy. Fix: self-cascode copy: 0.50 to 0.65 us.

## Second revision: the amplifier on vdda (tournel_amp)

- **ngspice aborted on multi-finger narrow loads** ("Dsub is negative", ampdesign bench, tt). Cause: the kit bins
  nfet_01v8_lvt by total width, so w = 4 nf = 8 took a bin whose parameters go negative for 0.5 um fingers. Fix:
  every finger a separate instance of a one-finger cell.
- **Longer-L load cells tripped 40 to 85 mV below the unit cell** at the unit's Wp/Wn = 2 (five corners). Fix: the
  PMOS widened: Wp/Wn 5.6 at L = 1 (-8.3 to +6.8 mV) and 8.1 at L = 4 (-7.0 to +3.5 mV).
- **Loop phase -230 degrees at 25 MHz** (gm2 two cells, stage-1 gain near 6, 4 pF feedforward). Cause: the inner
  path handed over to the feedforward capacitor near 50 MHz, above the unity-gain frequency. Fix: gm2 one cell,
  stage-1 gain near 3, 6 pF.
- **CM oscillation at 12.5 MHz, +/-40 mV** (ampdesign transient, tt) with L = 4 feedback devices (G 28 mS), which the
  broken-loop margin at cmo/cmi (69 to 79 degrees at a 356 MHz crossover) did not show. Fix: L = 1 devices and
  0.4 pF across the transimpedance inverter; the closed-loop cmstep bench backs the broken-loop figure.
- **Output CM under mismatch read -63 mV** on an integrator with no DC feedback, whose offsets rail the outputs.
  Fix: the amplifier's own CM error is read in a lossy integrator.
- **DC gain 43.4 dB at fs_hot and 46.6 dB at ff_hot against 50** (amp bench, first round on the rail): the
  third recorded attempt at 50 dB and 40 MHz. Cause: the unit cell's gm/gds is 19 to 25 at 85 C; with each inner stage's CM gain below 0.5 and one
  or two load cells of margin against a DM latch, a stage gives 3 to 8, and the output stage 9 with one
  cross-coupled cell. Best after the second round (run S2): 44.3 dB at fs_hot and 47.7 dB at ff_hot, with 60 and
  58 MHz. The row amp_gain stays open.
- **CM step settled in 333 to 580 ns against 250** (cmstep, first round on the rail: tt, ss_cold, sf_cold, all
  integrator 2). Cause: the input node's CM RC (tau near 250 ns in integrator 2) reaches the output divided by
  1 + T0, and T0 was 12.7 dB at sf_cold because the feedback NMOS (gate at vdda) is strongest where vdda is
  highest. Fix: feedback NMOS at L = 4, so the PMOS sets Z_T: loop gain 20 to 37 dB, worst settling 221 ns
  (run S2, sf_cold).
- **CM margin 0 to 42 degrees with a larger Miller capacitor** (cmloop, tt; 0.8 to 3.2 pF). Cause: its
  right-half-plane zero gm_ti/(2 pi Cc) fell to 5 to 20 MHz. Fix: 0.4 pF and three transimpedance cells (zero
  near 120 MHz).
- **CM margin 24 to 33 degrees with two transconductor cells a side** (cmloop, tt and sf_cold). Cause: the
  crossover rose as much as the loop gain. Fix: one cell a side, loop gain from Z_T.
- **Integrator 3's CM margin 58.0 degrees at tt against the plan's 60** (cmloop, schematic). Cause: its 2 pF and
  20 kohm load put its output CM pole lowest. Three or four transimpedance cells and 0.29 to 0.4 pF gave 58.0
  to 59.7; run S2 reads 56.7 at tt with the amplifier extracted. Not a row; the locked 50 holds everywhere.
- **Unity-gain bandwidth 37.9 MHz at ff_hot against 40** (amp bench, schematic) after the output stage was cut
  to eleven cells to pay for four input cells, two detectors a side and three transimpedance cells. Fix: a
  twelfth output cell a side (+10 uA): 48.2 MHz on the schematic, 58.4 MHz in run S2.

## Second revision: the drawn amplifier

- **LVS: the 6 pF feedforward capacitors drawn at 900 um^2 against 3000 in the schematic.** Cause: the kit's MIM
  generator clips a plate at 30 um. Fix: the layout draws a larger capacitor as k x k plates in parallel.
- **MIM to unrelated metal3 closer than 1.34 um** (Magic's full rules, capm.11): the capacitor's top-plate stub
  stood 0.95 um from the plate, because the generator had not put the plate where the script asked. Fix: the
  script moves each plate to its place after generating it and keeps 3.6 um between the stub and the plate.
- **CMFB loop margin 43.8 degrees extracted against 53.4 on the schematic** (ampcm, tt). Cause: every routing
  track ran from the left edge, where its port label stood, so cmo and cmd ran side by side over the whole
  400 um strip (60 fF between them, across the transimpedance inverter) and the CMFB devices sat at the row's far
  end. Fix: tracks span their own devices only, the CMFB's shared devices and its capacitor stand at the centre
  beside the detectors: 50.6 degrees extracted.

## Second revision: the channel on the rail

- **Passband ripple 0.78 dB at fs_hot 85 C, 0.69 at ff_hot 85 C, 0.61 at ss_cold -40 C** against the project's
  0.6 (run S2). Cause: at 85 C the amplifier falls to 44 to 48 dB and 58 to 60 MHz, whose excess phase raises the
  complex poles' Q. A fixed phase-lead resistor helps there but raised the ripple at tt (0.536 to 0.583 dB with
  124 ohm, tuning sweep at tt), so none is fitted. Open.
- **Integrator swing 1.21 and 1.11 of the output at ss_cold** (swing bench at 0.9 MHz, run S2). Cause: with the RC
  at its high corner on code 0 the edge sits at 0.88 to 0.89 MHz, so 0.9 MHz lies beyond it. Open.
- **Ripple on vdda 2.60 mV at ss_cold and 2.42 at sf_cold** against 2 (rail bench, run S2; 1.14 at tt). Cause: at
  1.62 V and -40 C the pass device has 0.13 V across it and works in triode, and the rail's loop gain at low
  frequency is 38 dB against 52 at tt. Open.
- **Power-down 0.686 uA at ff_hot** against a target of 0.5 (the row's limit is 1 uA, met). The rail draws
  11.6 nA of it, the bias 0.5 nA and the logic 11.7 nA (a scratch copy of the powerdown deck with a probe on each block's supply, ff_hot); the rest is taken
  to be the capacitor banks' complement inverters and switches on vdd, not probed one by one.
- **`ok` 0.757 us after EN at ff with RC high (1.98 V, 85 C) and 0.797 us at ss -40 C with RC high at 1.98 V**,
  against the 0.7 us of the project's row ok_time (`make crossings`, bias bench). Cause: the delay is
  C (vdd - v_trip) / 2 uA, so the MIM's high corner (+11.5 %) and the highest supply add up; the locked corners
  never pair them. The wake-up itself keeps its margin (1.5 us). Not mended yet: a delay that tracks the supply
  (a trip at a fixed fraction of vdd) would hold it; listed here and in the issue's note.

## The logic through the stock flow (tournel_ctrl)

- **A port slew limit stopped the stock flow.** With `set_max_transition 1.5` in the SDC, the flow stopped in
  global placement (3_3_place_gp, repair_design) with `[CRITICAL RSZ-2008] buffering pin output8/X: wire step
  options empty`. Cause: rst and rstb carry 1 pF each as a lumped port load that no buffer can split, and buf_16,
  the largest single cell, gives 1.496 ns into 1 pF at ss_100C_1v60 before any wire (buf_12 1.69 ns, buf_8
  2.39 ns; OpenSTA on a one-cell netlist, 5 % late derate). Fix: no port slew limit; the Liberty limits hold (the
  finish report lists no slew, capacitance or fanout violation). rst and rstb are driven by buf_16, 2.01 ns edges
  at ss_n40C_1v60 into 1 pF (ctrl_flow, slow setup report).
- **The first slow corner was not the slowest.** The flow first took ss_100C_1v60 as its slow Liberty. At 1.6 V
  the kit's ss cells are slower cold: buf_8 into 1 pF takes 2.64 ns at ss_n40C_1v60 and 1.92 ns at ss_100C_1v60
  (OpenSTA, one cell). Cause: temperature inversion at low supply; the channel's own slow corner is ss at -40 C
  and 1.62 V. Fix: SLOW_LIB_FILES = ss_n40C_1v60 (ff_n40C_1v95 stays the fast one, the fastest the kit ships; its
  1.95 V is short of the channel's 1.98 V). The flow then sized rst and rstb up to buf_16; setup slack 1.21 ns,
  hold 0.51 ns (ctrl_flow).
- **The netlist writer read an escaped name as a bus.** `flow/netlist_to_spice.py` took `wire \n[1] ;` for a
  bus declaration (tests/test_ctrl.py on tests/cases/ctrl_small.v). Cause: any `[` in a declaration was read as
  a range. Fix: only a range right after the keyword is a bus; escaped names are written with `_` for other
  characters, and two names that SPICE would read as one are an error (tested).
- **Measured, not a failure: the outputs' gate load is far under the flow's.** ctrl_load (`signoff sim
  signoff/tournel.toml ctrl_load --corner tt`) reads 23.4 fF of gates on rst, 47.7 fF on rstb, 21.6 fF on each
  th and 2.7 fF on pdb. The SDC keeps 1 pF on rst and rstb (switches and the wiring across six banks, with
  margin) and 0.2 pF on each th, 0.05 pF on pdb (gates and a wiring allowance, not measured: the channel has no
  layout). With these loads the generated cell's rst falls 0.3 to 0.7 ns before rstb rises, where the
  hand-written cell held the two within 0.02 ns; wakeup and lateref read the same to 2 ns at all five corners
  with either cell, powerdown 0.683 against 0.686 uA at ff_hot.
- **Guard shown: no clock reads as an infinite slack.** With the virtual clock and port delays taken out of a
  copy's SDC, the stock flow runs to the end and reports a worst slack of 1e+39 ("INF", report_checks "No paths
  found."); ctrl_flow stops with "the setup report at the slow corner has no path" and exit 1 (design-review
  F15).

## The model (model/tournel.va, benches/model.py)

- **A voltage amplifier fitted in amplifier 3's load put the model's edge 2 to 3 % high.** With each amplifier
  as a gain and a pole from the amp bench's topology (53.8 dB, 70 MHz), the ladder at nominal R and C read 1.013
  to 1.024 MHz by single-pole fits and 1.032 MHz with the measured gain itself, against 0.993 MHz on transistors
  (tt, code 3; the ladder in numpy on the amp bench's AC). Cause: the amplifier is a transconductor whose output
  conductance is negative (-67 uS at tt, the cross-coupled output cells) and whose 6 pF feedforward capacitor from
  the second stage to the input loads the virtual ground as a Miller capacitor (-295 uS at 1 MHz). Its gain
  follows its load: in the channel integrator 1's amplifier reads 66.4 dB and -150 deg at 1 MHz, integrator 3's
  56.5 dB and -131 deg, against 53.8 dB and -93 deg in amplifier 3's load; dropping the input admittance alone
  moves the edge -8.6 %. Fix: the model's amplifier is a two-port (inner stages' gain, pole and zero; output
  transconductance, conductance and capacitance; the Miller capacitor; the clip), fitted from y11, y21 and y22
  simulated at the corner with inputs and outputs held at VCM: +0.18 % at tt.
- **The fitted two-port entered the integrators with the wrong sign.** The model bench read ff_hot at -12.6 %
  (0.977 against 1.118 MHz, code 7) and tt at +0.47 %. Cause: the admittances were taken at the amplifier's pins,
  and an integrator's p side is the amplifier's inn, so the model's amplifiers did not invert; an AC analysis
  solves such a positive loop all the same, off by O(1/A). At ff_hot the ripple valley at 500 kHz sits at
  -0.500 dB, so the edge jumped from the band edge to the valley. Fix: the output stage's current enters with +gm
  in the integrator's terms, each half inverting: ff_hot +0.13 %.
- **The single-pole inner stage made the model oscillate at 12.3 MHz.** The first `make twotone` (tt) read
  2.25 Vpp for 0.8 Vpp asked, the output at the clip from the start and the spectrum's peak at 12.3 MHz. Cause:
  the transistors' y21 has a zero near 16 MHz from the Miller capacitor's forward path (53 deg of lag at 10 MHz
  against 88 for one pole); without it the integrators' loops had no margin, which AC does not show. Fix: a zero
  in the inner stages, fitted with the pole by Levy's linearisation of y21 up to 2 MHz (within 5 % of the
  transistors' y21 up to 30 MHz): the two-tone record then reads 0.788 Vpp.
- **DC sweeps of the amplifier took 100 to 290 s under the sign-off's ngspice settings.** At tt every point of a
  `dc` sweep fell to gmin stepping with `ngbehavior=hsa`; 290 s against 13 s without it, whatever itl2 or the
  sweep's order. A sweep from -30 mV through zero of a lone amplifier with its gates held (amplifier 3's load)
  ended on a second state with both outputs at 0.161 V (VCM 0.654 V). Fix: the clip is taken from a 400 us
  input ramp in a transient, corrected for the amplifier's lag, one amplifier for each sign (20 s at tt); a ramp
  whose output CM leaves VCM by more than 0.25 V fails the bench. The lone amplifier's second state is not a
  channel result: the latch bench, on the whole channel, returns to VCM from a latched guess at every corner.
- **A tanh clip could not follow the amplifier's compression.** The clip current gclip (v - vsw tanh(v/vsw)) is
  cubic inside the swing; the transistors' rises with about the 6.5th power of the output (2.6 uA at 0.45 V,
  702 uA at 1.06 V, tt), and the fit ran to vsw = 5.3 V. Fix: a softplus clip, exponentially small inside
  +/- vsw and a conductance past it, its knee held within 5 % of the largest output the ramp reached (tt: 1.115 V
  against 1.062 V, worst fit error 47 mV).
- **The model's records do not predict the transistors' distortion.** The two-tone record reads IM3 of
  -104.5 dBc (tt, 400 and 500 kHz, 0.788 Vpp) where the transistors' hd3 bench reads -70.0 dBc at tt for one
  tone of 0.8 Vpp. Cause: the model's only non-linearity is the output clip, exponentially small inside the
  swing; the inverters' own curvature is not in it. Not mended: the records stand as the model's, and HD3 is
  judged on transistors.

## CI time

- **`.ci/run` took 1841 s wall against the 30 minutes aimed at** (clean clone, empty HOME, 177 CPU-minutes on 8
  cores). Cause: the bias bench runs about 870 s a corner (six extracted amplifiers on two rails, 4 us at
  0.2 ns steps), and signoff starts a bench at its first row: ok_time follows every locked row's bench, so the
  bias bench starts about 630 s in and runs alone for its last 500 s. Moving its `[[bench]]` entry to the top of
  `signoff/tournel.toml` changed nothing (it started at 629 s in both runs). The generated logic is not the
  cause: the bias deck at tt ran over 12 minutes with the hand-written cell and with the generated one alike.
  Not mended then. Run S4: the bias bench runs one channel (its late reference is the lateref bench's) and saves
  only what it measures, about 300 s at tt; `.ci/run` took 1673 s wall and 188 CPU-minutes with the wake-up's 60
  mismatch samples added.

## Third review's repairs

- **Power-down 1.567 uA at ff_hot on code 7**, against 1 uA (the third review's rerun; the bench held code 3, where
  it read 0.683 uA). Cause: each unit that is on leaves its complement inverter's standard-Vt PMOS off with
  1.98 V across it at 85 C, and ff_hot's trim search picks code 7, every unit on. Fix: high-Vt pull-ups in the
  complement inverters, and the powerdown bench at code 7 (it prints no current unless the trim pins carry
  code 7): 0.0213 uA (`signoff sim signoff/tournel.toml powerdown --corner ff_hot`), 0.040 uA in run S4 with the supply detector below.
- **DM margin 146 to 155 deg was not the loop's.** The amp bench broke the loop by voltage injection at the
  amplifier's gates: 150.6 deg at tt with a crossing at 93 MHz (run S3). Cause: the 6 pF feedforward MIM from the input to
  the second stage's output makes the gate a Miller capacitance of 6 pF (1 - A1 A2), large and negative, so the
  gate is no high-impedance node and voltage injection alone is invalid there; it disagreed with double injection
  by about 96 deg at 100 kHz, where the loop gain is 30 dB. Fix: Tian's double injection at the gates, both
  halves in opposite phase; the closed integrator against -1/(s R C) beside it. The true figures (amp bench, run
  S4): 55.2 (sf_cold) to 76.3 deg, 58.8 at tt, crossing at 19 to 24 MHz; the locked dm_phase_margin (50) holds,
  the project's amp_pm (60) misses at tt, ss_cold and sf_cold. Below 1 MHz T/(1+T) from double injection matches the closed integrator within 0.07 dB; above the
  crossing the closed integrator keeps +6.9 to +8.7 dB over the ideal up to 10 GHz, a direct path that the loop
  gain does not carry, so its 10.7 dB peak at tt is part loop peaking and part that plateau (T/(1+T) peaks at
  5.0 dB). T is not minimum phase (its phase climbs to +157 deg at 0.25 MHz with the gain flat), and the loop
  phase passes 180 deg with 8.7 to 26.3 dB of loop gain: a conditionally stable loop that a loss of that much gain
  (compression) could destabilise. Not mended here: amp_pm (60 deg, the project's) and amp_gain_at_180 stay open
  until the amplifier's revision.
- **Every poly resistor at w = 1 um, a width the kit can't draw.** The kit's generators draw res_high_po at 0.35,
  0.69, 1.41, 2.85 and 5.73 um only, so at 1 um the heads and sheet (380 ohm, 324.8 ohm/um) were the generic model
  extrapolated. Fix: 1.41 um, heads 277.89 ohm and sheet 230.31 ohm/um from two bars simulated on the kit at tt and
  27 C (reshead); every length redrawn to them. tt stays on code 3 at 0.9929 MHz (run S3: 0.993), within the
  +/-1 % quantisation budget, so the capacitors were left: scaled to put tt at 1.000 MHz, fs_hot moves to code 4
  (0.964 MHz at -40 C) and ff_hot further out (`signoff sim signoff/tournel.toml passband`, tt, sf_cold and
  fs_hot, on a copy). The RC-extreme corners move 0.6 to 0.8 % further out (ss_cold code 3 0.765 against 0.768
  MHz, ff_hot 1.373 against 1.367), partly through the 4.9 % units below. Still open: the kit's Magic tech file
  lists the generic resistor before the 1.41 um one, so the name the drawn network extracts under is unconfirmed.
- **Trim steps of 5.04 % at the cap-high corner** against the specification's 5 %, with units graded at 5.000 %
  nominal. Cause: the MIM's perimeter term grows with the capacitance corner, and a drawn unit rounds up. Fix:
  units at 4.9 % of the capacitance below them, bottom plates on the driven side: trim_step 4.87 to 4.95 %, the largest at ss_cold in c2's 8.73 pF bank (run S4). The
  codes now span 0.866 to 1.211 of code 3 (0.864 to 1.216 at 5 %).
- **`make sim CORNER=tt` on a fresh clone stopped at once**: "layout of tournel_amp: there is no file
  build/layout/tournel_amp.gds". Cause: the channel's configuration holds the amplifier to its layout, and `sim`
  did not build it. Fix: `sim`, `crossings` and `model` build the layout first (about 3 s).
- **The drawn amplifier's CMFB margin stood as a `tool:` open item.** Cause: its configuration listed the rail,
  bias and banks as cells, and signoff holds a row to the schematic while a listed cell of its bench has no
  layout. Fix: the configuration lists the amplifier alone and its deck includes the others from `spice/`:
  amp_cm_phase_margin is judged extracted, 55.0 (ss_cold) to 72.8 deg (run S4); `make ampcm` goes.
- **A CM loop with no 0 dB crossing printed a margin.** Cause: the margin is counted as 180 + phase(ugf) -
  2 |phase(1 kHz)|, and a loop that never crosses unity (latched or reversed) left phase(ugf) at 0, so its margin
  came from the low-frequency phase alone. Fix: cmloop and ampcm print -180 deg where there is no crossing, which
  fails the row; the planted CMFB fault still fails cm_gain (5.02 dB at ss_cold, run S4).
- **Wake-up under mismatch up to 1.29 us with the release at 0.65 us** (20 samples a corner, run S3's channel;
  another seed 1.41 us at ss_cold). Cause: with no mismatch and zero input the differential output never left its
  5 mV band, so the row read the release itself; with mismatch the shorted integrators sit at their own trip
  points and the output moves to the filter's DC offset after the release, ringing on the complex poles. Fix:
  `ok`'s delay capacitor from 1.25 to 0.65 pF, so the release comes 0.29 to 0.37 us after EN, once vdda and VCM
  have settled; the row wakeup_mismatch: mean + 3 sigma 1.04 (tt), 1.20 (ss_cold) and 1.11 us (fs_hot), run S4.
  Not reached: the aim of 1.0 us. The spread is the offsets' size (in one draw at ss_cold the output steps to
  -25 mV against a final -9.4 mV and overshoots to +5.4 mV at 1.2 us), so an earlier release moves only the mean;
  the offsets wait for the amplifier's common-centroid loads and output stages.
- **`ok` high from the start of a supply ramp with EN tied to vdd**, so the capacitors were never held in reset
  (the third review's case recovered by 1.32 us at tt). Fix: a supply-good detector holds `ok`'s delay at its start
  while vdd is below what the rail needs. Failures on the way: a full unit cell at 2 uA tripped at vdd 1.0 V
  against vdda of 1.24 V at tt, too low; a quarter cell trips 0.03 to 0.06 V under vdda's final value. The high-Vt
  precharge could not hold the delay node up early in a ramp and `ok` rose at vdd of about 0.8 V; a standard-Vt
  precharge holds it. Run S4: released at vdd 1.26 V (tt) and 1.53 V (ss_cold). Not reproduced: with the
  supplyramp deck and no mismatch the old bias also settled before vdd reached 1.62 V (0.18 and 0.9 V/us, tt), so
  the row supplyramp_release, not supplyramp_settle, tells the two apart.
- **The planted resistor fault did not apply after the resistors moved to 1.41 um** (`.ci/run` on a clean clone,
  2026-12-25: "1 out of 1 hunk FAILED", SIGNOFF FAIL through the faults check). Cause: the commit that redrew the
  lengths kept the patch written on the 1 um lengths. Fix: the patch on the new lengths (xr12's 62.48 um written
  as 26.48 um), and a test that every planted fault applies to the tree.
- **The passband edge's out_of_reach entries are not read as the plan meant.** signoff reads each entry of the
  locked row's `out_of_reach` as the path of an attempt's record and reports "there is no file attempt 1: ...";
  the locked entries are text. Not mended here (the locked file changes only at a review of the plan): the row
  stays an open item with its best figures.

## Fourth revision: the amplifier (tournel_amp)

Figures by the amp bench (double injection in an integrator with amplifier 3's load) and cmloop, `signoff sim
signoff/tournel.toml amp cmloop` at the five corners, on the schematic unless "drawn" is said; 2026-12-25.

- **The study's direction C failed the CM margin.** With 19 output cells, the CMFB's 0.3 pF Miller capacitor and
  three transimpedance cells, integrator 3's CM margin read 42.5 deg at ss_cold and 47.2 at tt, against the locked
  50. Cause: the Miller capacitor is not the CM loop's dominant pole; a larger one brings the cmd/cmo pole and its
  right-half-plane zero down into the loop. Integrator 3 at ss_cold: 0.6 pF 36.6 deg, 0.5 pF 37.9, 0.2 pF 46.7,
  0.15 pF 49.6, 0.1 pF 52.9 (54.7 with five transimpedance cells), 0.067 pF with five cells 55.9, 0.05 pF 55.1;
  with none the loop crosses at 470 to 810 MHz with no margin. A triode NMOS (2/0.5, gate on vdda) in series with
  0.1 or 0.2 pF as a nulling resistor made the loop cross at 330 to 590 MHz with 11 to 39 deg at tt, ff_hot and
  fs_hot. A second CM transconductor cell a side gained under 1 deg. Fix: 0.067 pF and five transimpedance cells.
- **DC gain at fs_hot, first attempt: a stage 2 of four L = 1 cells** (with three: 47.7 dB): 49.8 dB, but the DM
  margin fell to 51.6 deg at sf_cold (74.5 with three), since stage 2's gates load v1.
- **Second attempt: an L = 2 diode in place of an L = 1 one in stage 1's latch margin**, with 17 output cells for
  the current: 49.2 dB at fs_hot; 47.9 deg at sf_cold, crossing at 30.8 MHz at ff_hot.
- **Third attempt: ten L = 1 input cells and a stage 2 of four L = 1 cells**: 50.5 dB at fs_hot; 52.2 deg at tt.
  With ten input cells and a stage 2 of three, 48.5 dB and 74.2 deg (ff_hot); with eighteen output cells in
  place of nineteen, 48.3 dB, 426 uA at tt.
- **The drawn loop crossed at half the schematic's.** That last amplifier drawn: 22.7 MHz at tt and 19.6 at ff_hot
  against 41.2 and 35.8 on the schematic, and 61.4 deg at ff_hot. Cause: the wiring on v2, 865 fF a side against
  a 4 pF feedforward MIM, cuts the MIM's share of v2 (the fast path) and the crossing sits where the loop gain is
  flat, -1 to -2 dB an octave. On the schematic 680 fF more on v2 gave 31.5 MHz and 57.8 deg at tt; 400 fF more on
  v1 gave 50.7 MHz and 91.5 deg, as it moves the frequency where the slow path (stages 1 and 2) cancels the MIM's
  path away from the crossing. Fix, each step drawn: two-finger cells, which halve the devices and their straps
  (v2 625 fF, v1 268 fF: 28.2 MHz at tt, 24.0 at ff_hot); stage 2 at two thirds, two input cells and eight diode
  and eight cross L = 2 fingers (45.3 and 37.8 MHz, 91.2 deg, but 58.1 dB at tt); a 5 pF MIM (48.3 and 41.0 MHz;
  3.2 pF gave 24.3 MHz and 52.2 deg at tt); the gain back with an L = 8 margin diode in stage 2 and an L = 2 diode
  in stage 1's margin: 46.4 MHz at tt, 38.8 at ff_hot, 51.3 dB at fs_hot, 90.8 to 95.9 deg, 406 uA at tt. The
  layout shrank from 49,351 to 36,678 um^2.
- **The loop still encircles -1 twice.** With the MIM feeding an in-phase node, T keeps its two right-half-plane
  poles: the drawn amplifier prints 1.6 to 1.8 half turns of 1 + T to 10 GHz (about 2, the sweep ends before the
  last turn closes) and 11.1 to 24.3 dB of loop gain at its 180 deg crossings. amp_gain_at_180 stays open with
  that figure and reason; the study found no structure with the MIM that meets it.
- **Wake-up under mismatch still over the 1.0 us aimed at** with that amplifier (run S5, `make signoff` of
  2026-12-25 on it): mean + 3 sigma of 20 samples 1.075 (tt), 1.240 (ss_cold) and 1.016 us (fs_hot), though the
  latest sample woke at 0.852, 0.972 and 0.789 us. Cause: the samples split between a wake-up at the release
  (0.29 to 0.37 us), where the offsets' step stays within 5 mV, and one 0.4 to 0.6 us later, where it rings down on
  the complex poles, so sigma is large (0.17 to 0.20 us); stage 1's input and load cells (l1: an NMOS of 0.5 um^2)
  set the offsets. Three attempts, each drawn:
  1. that amplifier (run S5): 1.075, 1.240 and 1.016 us.
  2. stage 1's loads at L = 2 with twice l1's widths (a cell l2w, four times l1's area): 0.971 us at ss_cold
     (`signoff sim signoff/tournel.toml wakeup --corner ss_cold`); not run at the other corners.
  3. stage 1's inputs in l2w too (run S6, `make signoff` of 2026-12-25 on it): 0.802 (tt), 0.893 (ss_cold) and
     0.800 us (fs_hot), met, with 47.9 MHz at tt and 51.3 dB at fs_hot; but integrator 2's CM step then settled in
     499.6 ns at fs_hot against 250 (110 to 195 ns at the other corners, ending 21 mV under VCM), and the model's
     fit of the amplifier's y21 over 4 MHz found no inverting zero (g/wz -1.07e-9 s), so model_edge and the wide
     row gave no value and the planted resistor fault could catch nothing. l2w trips 2 (ff_hot) to 39 mV (ss_cold)
     below l1 on each corner's vdda, so stage 1 sits below stage 2's trip; how that slows integrator 2's CM step,
     and which term of y21 the fit lost, was not traced.
  Not taken: the amplifier stays on attempt 1, and wakeup_mismatch_aim stays open with its figures. An l2w of
  l1's trip (Wp/Wn near 9.7 at L = 2 trips within 3 mV of the unit at tt, but -8 to +25 mV over the corners) and a
  fit that takes stage 1's pole are the next steps.
- **CI over its 30 minutes.** `.ci/run` on a clean clone of the revised channel with an empty HOME (2026-12-25)
  passed in 2423 s wall and 256 CPU-minutes on 8 cores, against run S4's 1673 s and 188; `make signoff`'s channel
  rows took 1426 s in run S7 and the planted faults 254 s in CI (198 in run S7). Not traced or mended here.
