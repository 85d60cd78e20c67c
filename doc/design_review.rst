Design review: findings and their guards
========================================

Each finding of the plan's design review (F1 to F16, "Tournel design review of the plan"), each case of its
second review (2.1, 2.2), of its third review ("Third review: the built channel, and the wide-mode revision":
R1 to R5, its lesser points 3.a to 3.c, and W1 to W5, which concern the wide mode) and of its fourth review ("Fourth
review: the wide mode and the drawn banks, rail and bias": G1 to G5, and the amplifier study at its end): the
failing case, its severity, the fix or the reason for none, the run or planted fault that guards it, and that
guard's result today. Today's results are from run S7, ``make signoff`` of 2026-12-25 on the revised amplifier
(both configurations, five corners, the amplifier extracted with capacitance only, the logic generated from its
RTL by the stock flow, the other blocks on their schematics), unless another run is named; run S4 is ``.ci/run``
on a clean clone of the channel before the revision. The wide mode and the drawn banks, rail and bias are not
built, so W1 to W5 and G1 to G5 read "not built" but where a fix was taken into today's channel. Severity: high,
the channel misses a binding row or fails outright; medium, a row of the project's own or a budget; low, the
figures only.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 22 22

   * - finding
     - failing case
     - severity
     - fix
     - guard
     - today
   * - F1
     - the CM loop of each integrator had the wrong sign: a non-inverting half closes a positive CM loop through
       the integrating capacitor
     - high
     - three inverting stages a side, inner stages' CM gain below 0.5, G at least 2.5 gm_cm
     - rows cm_gain and cm_phase_margin (cmloop, every corner); cmstep; latch; planted fault
       ``tests/faults/cmfb_reversed_inversion.patch`` (the three transimpedance cells reversed) with
       ``fails = "spec:cm_gain"``
     - cm_gain -20.6 dB at worst (ff_hot), margin 60.6 deg at worst (ss_cold, 64.7 at tt); cmstep settles within 122 ns (sf_cold) and ends within 7.5 mV; latch 1.54 mV at worst: met; the fault is caught (faults check passed)
   * - F2
     - standard-Vt inverters carry no current at ss_cold and sf_cold
     - high
     - LVT inverter cells throughout; on vdda every cell carries the unit cell's current
     - every row at ss_cold and sf_cold; the amp bench at every corner
     - every row runs at both cold corners; an amplifier draws 388 to 415 uA at every corner (amp bench)
   * - F3
     - the amplifier's share of the passband budget was a quarter of what it is
     - high
     - 50 dB and 40 MHz targets; the rail holds the amplifier's current, so its drift is gm's 1/T alone
     - passband_edge at tt, sf_cold and fs_hot at both temperatures; rows amp_gain and amp_ugb
     - edge 0.964 to 1.000 MHz (tt), 0.955 to 0.999 (sf_cold), 1.001 to 1.003 (fs_hot): met; amp_ugb 81.2 MHz at worst: met; amp_gain 51.3 dB at worst (fs_hot): met
   * - F4
     - amplifier 3's load sizes the one amplifier, and the current budget ignored it
     - medium
     - output stage sized into 6.7 kohm and 2.5 pF, twelve unit cells a side
     - supply_current at tt; the amp bench with amplifier 3's load
     - 1.283 mA of 1.5: met (the revision's aim of 1.35 met)
   * - F5
     - no dynamic-range scaling: integrator 2 clips near the edge
     - medium
     - integrator 1 scaled by 0.75, integrator 2 by 0.55
     - swing (integrators 1 and 2 against the output at 0.9 MHz)
     - 0.58 to 0.98 at four corners; 1.25 and 1.12 at ss_cold, where the edge sits at 0.87 to 0.90 MHz: open item
   * - F6
     - the output-CM budget divided the amplifiers' offsets by the wrong factor
     - high
     - every inverter a multiple of the unit cell or a load cell tripping within 8 mV of it
     - output_cm_mismatch (40 fixed-seed samples at every corner)
     - -21.6 to +27.0 mV at 3 sigma (fs_hot and sf_cold worst): met
   * - F7
     - the capacitors were released on a bias-only ``ok``
     - high
     - ``ok`` needs the reference present, by a current comparison, and a delay from its arrival
     - lateref (reference 0.5 us late); ok_time; wakeup
     - release 0.28 to 0.38 us after the late reference, CM within 1.49 mV and DM within 4e-4 mV at 4 us; ``ok`` 0.29 to 0.37 us after EN: met; at the crossings (``make crossings``, 2026-12-25, run S4's amplifier) ``ok`` reads 0.31 to 0.45 us, within the project's 0.7
   * - F8
     - the amplifiers' supply gate moved the detectors against the replica
     - medium
     - no gate left: the amplifiers and the VCM replica share vdda, which the rail pulls to vss in power-down
     - output_cm at every corner
     - -1.49 to +1.09 mV: met
   * - F9
     - the sign-off would not fit CI on two cores
     - medium
     - short benches, faults on short rows
     - ``.ci/run`` prints its wall and CPU time
     - ``.ci/run`` on a clean clone of the revised channel beside a copy of the shared plan, with an empty HOME (2026-12-25, the sources of run S7), passed in 2423 s wall and 256 CPU-minutes on 8 cores: over the 30 minutes aimed at (run S4: 1673 s); open, the cause not yet traced
   * - F10
     - the passband edge cannot hold at the RC-extreme corners
     - high
     - none within the specification: graded trim units of 5 %, tt on code 3; third attempt recorded
     - passband_edge at ss_cold and ff_hot
     - ss_cold 0.905 / 0.869 MHz on code 0, ff_hot 1.101 / 1.076 MHz on code 7: out of reach, open item with its best figures; signoff reads the locked row's out_of_reach entries as record files and lists them
   * - F11
     - the amplifiers followed the supply, the process and the temperature
     - high
     - tournel_rail: a servo replica of two unit cells on the reference's 10 uA sets vdda
     - rail_phase_margin; rail_servo_error; the amp rows at every corner; passband_edge at sf_cold and fs_hot;
       ``make crossings``
     - rail margin 69.0 to 85.0 deg; vdda within 2.5 mV of the replica; amplifier 388 to 415 uA; edge met at sf_cold and fs_hot; crossings in "Crossings" (run S4's amplifier)
   * - F12
     - the high-Vt pass device can't be turned on at ss_cold by a one-stage error amplifier
     - high
     - a common-source output stage that pulls the pass gate to 0.02 V at full drive
     - the rail bench at ss_cold (vdda, headroom, pm_deg); powerdown_current
     - ss_cold: vdda 1.488 V, margin 85 deg; power-down 0.040 uA at ff_hot on code 7: met
   * - F13
     - unit fingers alone can't close gain, bandwidth and current
     - medium
     - longer-L load cells (L = 1 and L = 4) whose trip meets the unit cell's; finger table in the design notes
     - amp rows; supply_current; output_cm_mismatch; latch
     - 64.3 dB at tt, 51.3 at fs_hot; 406 uA at tt; supply, mismatch and latch met
   * - F14
     - the model's ladder at nominal R and C: with only the amplifier's parameters at the corner the model's
       edge differs from the transistors' by about -19 % (ss_cold -40 C) to +28 % (ff_hot 85 C)
     - high
     - the model bench simulates the kit's res_high_po at each length of the model's own ladder table and the
       capacitor bank at the code, at the corner, the row's temperature and supply, and passes R and C to the
       model; the amplifier is a fitted two-port (a gain and a pole alone read 2 to 3 % high, design failures)
     - row model_edge (model bench, every corner); planted fault ``tests/faults/resistor_digits_swapped.patch``
       (a resistor length's digits swapped in the channel's netlist, which the model's table does not share)
       with ``fails = "spec:model_edge"``
     - model_edge met at every corner: -0.14 % (ss_cold) to -0.0003 % (sf_cold), -0.06 % at tt; the fault is caught (faults check passed)
   * - F15
     - logic with no clock is not timed: the stock flow with no clock reports a worst slack of 1e+39 ("INF", no
       path), which a figure of slack would read as a pass
     - high
     - a virtual clock of 10 ns in ``flow/tournel_ctrl.sdc`` with port-to-port input and output delays (3 ns max
       outside the block at each side), 5 % derate, CORNERS = slow fast; ``flow/report.tcl`` lists every
       output's worst path at each corner, and ctrl_flow stops when any output has no path or a report is
       missing
     - rows logic_setup_slack, logic_hold_slack, logic_route (ctrl_flow); logic_bench, logic_reset
       (ctrl_sim, Icarus); planted fault ``tests/faults/thermometer_off_by_one.patch`` with
       ``fails = "spec:logic_bench"``; with the clock taken out of a copy's SDC, ctrl_flow exits 1 (design
       failures, "The logic through the stock flow")
     - setup slack 1.208 ns (slow), hold slack 0.507 ns (fast), no routing, antenna or unrouted violation; ctrl_sim 0 failures and 0 unknown outputs; the fault is caught (196 failures: faults check passed)
   * - F16
     - the drawn amplifier left the channel on its schematic
     - high
     - the ``layout`` key of tournel_amp in ``signoff/tournel.toml``; the amplifier has no wire-load estimates;
       ``signoff/tournel_amp.toml`` lists the amplifier alone and includes the rail, bias and banks in its deck (R4)
     - the report's netlist notes; amp_cm_phase_margin in ``signoff/tournel_amp.toml``; planted fault
       ``tests/faults/mim_closer_to_stub.patch`` with ``fails = "drc"``
     - run S7 names only the bias, rail, capacitor banks and logic as "simulated from the SPICE netlist"; the amplifier's DRC and LVS pass; amp_cm_phase_margin 61.5 to 94.5 deg on the extraction: met; the fault is caught (drc fails: faults check passed)
   * - 2.1
     - the wake-up row passes while the filter is still held in reset
     - high
     - t_wake is the later of the outputs' settling and the last release of the reset switches
     - wakeup; ok_time; pytest cases of ``tournel.extract.wake_time``
     - 0.29 to 0.37 us, each the release itself; pytest passes
   * - 2.2
     - the amplifier's bandwidth breaks the 0.5 dB ripple, and no row measured ripple
     - medium
     - row passband_ripple; the phase-lead resistor dropped, since on the rail it raised the ripple
     - passband_ripple at every corner and temperature
     - 0.533 (ff_hot 85 C) to 0.576 dB (fs_hot 85 C) at every corner and temperature: met
   * - R1
     - power-down at the fast corner's own trim code: ff_hot's trim search picks code 7, where each unit's
       complement inverter leaves a standard-Vt PMOS off with 1.98 V across it, 1.567 uA against 1 uA (the bench
       held code 3, 0.683 uA)
     - high
     - high-Vt pull-ups in the bank's complement inverters; the powerdown bench at code 7, every unit on, and no
       figure unless the trim pins carry code 7
     - powerdown_current (ff_hot)
     - 0.040 uA at ff_hot on code 7: met
   * - R2
     - the DM loop margin was taken by voltage injection at the amplifier's gates, which the 6 pF feedforward MIM
       (a large negative Miller capacitance) makes invalid: 150.6 deg at tt against 58.8 by double injection
     - high
     - Tian's double injection at the gates, both halves in opposite phase; the closed integrator against
       -1/(s R C) beside it; the row amp_gain_at_180; no compensation change here (the amplifier's revision)
     - dm_phase_margin, amp_pm, amp_gain_at_180 (amp bench, every corner); a pytest case runs the bench's own
       figure lines on four loops of known margin
     - dm_phase_margin and amp_pm 90.8 (sf_cold) to 95.9 deg: met; amp_gain_at_180 10.8 to 24.3 dB at every corner, with 1.55 to 1.83 half turns of 1 + T (two right-half-plane poles: open item by structure); closed integrator peaks 6.0 to 8.8 dB over -1/(s R C); pytest passes
   * - R3
     - wake-up measured without offsets: with mismatch the release's DM step is the integrators' own trip points,
       and 20 samples at ss_cold wake in up to 1.29 us (another seed 1.41 us)
     - high
     - the release about 0.35 us after EN (``ok``'s delay capacitor 0.65 pF, from 1.25): 0.29 to 0.37 us; common-centroid loads and output stages wait for the amplifier's revision
     - wakeup_mismatch (20 samples at tt, ss_cold and fs_hot, mean + 3 sigma); wakeup; lateref; ok_time;
       ``make wakeup-mc`` (40 samples at every corner, outside CI)
     - mean + 3 sigma 1.075 (tt), 1.240 (ss_cold) and 1.016 us (fs_hot): met; the aim of 1.0 us is not reached (open item wakeup_mismatch_aim; every sample woke by 0.972 us); wakeup 0.29 to 0.37 us; lateref release 0.28 to 0.38 us after the reference; ok_time 0.29 to 0.37 us: met; ``make wakeup-mc`` was run on run S4's amplifier only (mean + 3 sigma 1.02 to 1.32 us over 40 samples a corner)
   * - R4
     - the drawn amplifier's CMFB row stood as a ``tool:`` open item because its configuration listed the rail,
       bias and banks as cells with no layout
     - medium
     - ``signoff/tournel_amp.toml`` lists the amplifier alone; its deck includes the rail, bias and banks from
       ``spice/``; the stand-in target ``make ampcm`` goes
     - amp_cm_phase_margin (ampcm, extracted, every corner); planted fault
       ``tests/faults/cmfb_reversed_inversion.patch`` fails cm_gain
     - 61.5 (ss_cold) to 94.5 deg extracted, 64.1 at tt: met; SIGNOFF PASS for the amplifier's configuration; the fault is caught (faults check passed)
   * - R5
     - every res_high_po at w = 1 um, a width the kit can't draw: the heads and sheet were the generic model
       extrapolated
     - medium
     - w = 1.41 um, heads 277.89 ohm and sheet 230.31 ohm/um simulated on the kit at tt and 27 C; every length
       redrawn; tt stays on code 3
     - res_table (reshead, tt); passband_edge_typical; passband_edge at tt, sf_cold and fs_hot; a pytest case
       holds every res_high_po to one of the kit's five widths
     - res_table 0.009 %: met; passband_edge_typical 0.983 MHz on code 3: met; passband_edge met at tt, sf_cold and fs_hot (0.955 to 1.003 MHz); the test passes
   * - 3.a
     - trim steps of 5.000 % nominal, 5.04 % at the cap-high corner through the MIM's perimeter term
     - medium
     - units graded at 4.9 %; MIM bottom plates on the driven side
     - trim_step (trimstep, every corner, both bank sizes)
     - 4.87 (ff_hot) to 4.95 % (ss_cold, c2's bank): met
   * - 3.b
     - with EN tied to vdd during a supply ramp ``ok`` is high from the start and the capacitors are never held in
       reset (recovered by 1.32 us at tt)
     - medium
     - ``ok`` also waits for a supply-good detector (a quarter unit cell on vdd fed from the reference, against 1 uA), whose delay restarts while the supply is low
     - rows supplyramp_release and supplyramp_settle (supplyramp: EN tied to vdd, vdd ramping at 0.18 V/us, tt and ss_cold)
     - released at vdd 1.26 V (tt) and 1.53 V (ss_cold), at least 1.0 V: met; settled before vdd reaches 1.62 V: met. Without the detector the release reads 0 V; with this deck and no mismatch the old bias also settled by 1.62 V, so the settling row alone does not tell the two apart
   * - 3.c
     - a CM loop with no 0 dB crossing printed a margin from its low-frequency phase
     - medium
     - cmloop and ampcm print -180 deg where the loop gain never crosses 0 dB
     - cm_phase_margin, amp_cm_phase_margin
     - cm_phase_margin 60.6 to 96.8 deg, amp_cm_phase_margin 61.5 to 94.5: met; no bench printed -180
   * - W1
     - a series phase lead deepens the sag at tt and the cold corners and collapses the last -0.5 dB crossing
     - high (wide mode)
     - no series lead in either mode
     - not built: the wide mode waits for the amplifier's revision
     - not built
   * - W2
     - with today's amplifier the wide edge misses at the RC-typical corners (+12 to +16 % at fs_hot 85 C)
     - high (wide mode)
     - the wide mode waits for its banks; its budget from the fitted model first
     - model_wide_edge (fitted model); passband_edge_wide when built
     - not built; on the fitted model with the revised amplifier the wide edge is 1.973 to 2.040 MHz at tt and sf_cold, 1.928 to 2.156 at fs_hot (open item model_wide_edge)
   * - W3
     - a mode switch in series with the kept half of a bank collapses sf_cold's wide edge
     - high (wide mode)
     - the kept half wired as today's bank; only the parted half switched
     - not built
     - not built
   * - W4
     - CI time with the wide figures added, about 2080 s with the bias bench whole
     - medium
     - the bias bench's second, late-reference channel dropped (lateref has it); nodes saved only where measured
     - ``.ci/run`` prints its wall and CPU time
     - ``.ci/run`` on the revised channel 2423 s wall (run S4's 1673 s); the wide figures are not built
   * - W5
     - a C2 half's smallest unit on the 5 nm grid steps 5.0008 %
     - medium (wide mode)
     - 4.9 % units (built now, row 3.a); the halves not built
     - trim_step for today's banks; the halves not built
     - not built (halves); today's banks: see 3.a
   * - G1
     - the drawn halves of a bank step past 5 % at the cap-high corner (the MIM's perimeter term; a unit's link
       over side b's plates)
     - high (wide mode, drawn banks)
     - units sized so that the drawn step at cap-high stays at or under 4.9 %; links over the unit's own plate or
       side a; the extracted bank's step measured before it enters the channel
     - the locked row capbank_trim_step (``signoff/tournel_capbank.toml``, not written)
     - not built: the banks are simulated on their schematic (open item tournel_capbank); today's undivided
       banks step 4.87 to 4.95 % (trimstep, see 3.a)
   * - G2
     - the bias's start-up reaches iset within 1 % only 0.63 us after EN at ff_hot, against 0.3 us, where the
       iset cascode works in triode
     - medium (drawn bias)
     - the cascode kept saturated at ff_hot; 0.25 us at every corner and crossing on the schematic before the bias
       is drawn
     - the locked row bias_startup (``signoff/tournel_bias.toml``, not written)
     - not built (open item tournel_bias)
   * - G3
     - three more configurations do not fit CI's 30 minutes as planned
     - medium
     - a short deck for the bias row, the configurations' runs sharing the cores, CI time replayed before drawing
     - ``.ci/run``'s printed time
     - not built (the three configurations); ``.ci/run`` 2423 s wall on the revised channel, already over the 30 minutes; the three configurations not written
   * - G4
     - the mode-change row cannot see a differential step with zero input and no mismatch
     - high (wide mode)
     - a DC differential input held through the change
     - row mode_change
     - not built (open item wide_mode)
   * - G5
     - the switches' junctions left out of both modes' budgets: about 0.26 pF on ``ap`` in the wide mode, 0.55 pF
       on the summing node in the narrow mode
     - high (wide mode)
     - switches folded into fingers with shared drains; their terms in both budgets
     - passband_edge at fs_hot and passband_edge_wide
     - not built (open item wide_mode)
   * - study
     - the amplifier study at the fourth review: run S4's amplifier crosses at 19 to 24 MHz drawn, 44.3 dB at
       fs_hot, ripple 0.78 dB at fs_hot 85 C; direction C holds them on the schematic but its CM margin is 50.0 deg
       at ss_cold
     - high (ripple, wide mode)
     - direction C made to hold drawn (design notes, section 5): two-finger cells, a light stage 2, a 5 pF MIM, weak
       margin diodes for gain, the CMFB's Miller capacitor at 0.067 pF with five transimpedance cells
     - rows amp_loop_crossing and amp_loop_crossing_cold, amp_pm, amp_gain, passband_ripple, cm_phase_margin_aim,
       wakeup_mismatch_aim, supply_current_aim, output_noise_aim, model_wide_edge; amp_gain_at_180 with its
       encirclements
     - run S7: loop crossing 38.8 to 56.2 MHz, 2.04 to 2.38 times run S4's; amp_pm 90.8 deg at worst; amp_gain 51.3 dB at worst (fs_hot); passband_ripple 0.533 to 0.576 dB; CM margin 60.6 deg at worst; supply 1.283 mA; noise 123.5 uVrms at worst: met; wakeup_mismatch_aim 1.075 to 1.240 us, model_wide_edge 2.156 MHz at fs_hot 85 C, amp_gain_at_180 10.8 to 24.3 dB with 1.55 to 1.83 half turns: open items
