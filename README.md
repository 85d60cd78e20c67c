# Tournel

Tournel is one channel (I; Q is an identical instance) of the baseband filter of a duty-cycled 2.4 GHz receiver
on SKY130, 1.8 V devices only: a third-order, 0.5 dB-ripple Chebyshev active-RC low-pass with a 1.00 MHz
passband that wakes within 1.5 us of EN. Its three integrators use tail-less pseudo-differential inverter
amplifiers whose output common mode is held by a rail-to-rail inverter CMFB (inverter detectors, a
transimpedance inverter with an NMOS-parallel-triode-PMOS feedback resistor, a cascoded-inverter CM
transconductor). The set point is the trip voltage of a replica inverter, brought out as VCM. This is the first
cut: every block exists as hand-written SPICE, simulated on the kit's models; layout, extraction, the Verilog-A
model, the logic's RTL flow and the datasheet are not built yet.

```
            trim0..2 (static)             en
                 |                         |
                 v                         v
          +-------------+   rst/rstb  +---------+  pdb    +-------------+  vcm (pin)
          | capbanks x6 |<------------| ctrl    |-------->| bias        |-----------> replica trip
          +-------------+   th[6:0]   +---------+<--ok----+-------------+  vbn, vbp
                 :                                          ^ iref (10 uA in)
 inp ─Rin─┬─[C1]─┐      ┌─R─┬─[C2]─┐      ┌─R─┬─[C3]─┐
 inn ─Rin─┤  AMP1├─ v1 ─┘   │  AMP2├─ v2 ─┘   │  AMP3├─ v3 ─┬─> outp/outn   (2 pF to vss,
          └─R1d──┘  (lossy)  └──────┘          └─R3d──┘      │                20 kohm to VCM
             ^──────── R ────────── v2        ^── R ─────── v3                  per side)
```

Pins: `inp inn outp outn vcm iref en trim0 trim1 trim2 vdd vss`. Integrator 2's inputs are crossed; integrator
1's and 2's outputs are scaled by 0.75 and 0.55 for dynamic range.

## Results

All figures from **run S1**: `signoff run signoff/tournel.toml` of 2026-12-24, five corners (tt 1.8 V 27 C;
ss_cold 1.62 V -40 C RC high; ff_hot 1.98 V 85 C RC low; sf_cold 1.62 V -40 C; fs_hot 1.62 V 85 C), schematic
netlists (nothing is extracted yet). It ended **SIGNOFF OPEN**: every failure is on `signoff/pending`.

| row (specification) | limit | tt | worst over the corners | status |
|---|---|---|---|---|
| passband edge after trim, -40 / 85 C | 0.94 to 1.06 MHz | 1.012 / 0.984 | 1.104 (sf_cold -40 C), 1.083 (ff_hot -40 C) | met at tt, ss_cold, fs_hot; open at sf_cold, ff_hot |
| output CM - VCM | +/-40 mV | 0.31 | 3.35 (ss_cold) | met |
| output CM - VCM, mean +/- 3 sigma of 40 samples | +/-40 mV | -20.5 / +18.4 | -24.2 (sf_cold) | met |
| each integrator's CM gain, CMFB active | <= -6 dB | -19.7 | -16.9 (sf_cold) | met |
| each integrator's CM loop phase margin | >= 50 deg | 98.0 | 89.0 (fs_hot) | met |
| wake-up from EN | <= 1.5 us | 0.470 | 0.538 (ss_cold) | met |
| enabled supply current (tt only) | <= 1.5 mA | 1.272 | | met |
| power-down current (ff_hot only) | <= 1 uA | | 0.675 | met |
| model passband edge against transistors | +/-3 % | | | open: model not built |
| HD3, 200 kHz, 0.8 Vpp (stretch) | <= -50 dBc | -79.3 | -64.0 (fs_hot) | met |
| output noise 10 kHz to 1 MHz (stretch) | <= 150 uVrms | 298 | 366 (ff_hot) | open |

The project's own rows in the same run: passband ripple 0.52 / 0.53 dB at tt (open at ss_cold, sf_cold and
fs_hot 85 C, up to 1.17 dB); amplifier DC gain 36.0 dB at tt against 50 (open everywhere), unity-gain bandwidth
51.4 MHz at tt (open at ss_cold and sf_cold, 32.0 and 30.9 MHz), integrator phase margin 104 to 115 deg; `ok`
0.43 to 0.54 us after EN; no CM latch (0.3 to 3.4 mV); closed-loop CM step settled in 52 ns at worst; with the
reference 0.5 us late the capacitors wait for it and the channel settles; integrator swing at 0.9 MHz 0.98 of the
output at tt (open at ss_cold, 1.19). The reasoning, budgets and open causes are in the design notes; each
design failure, with its cause and fix, in the design failures; each review finding's guard in the review table
(all three in `docs/`).

## Set up, run and test

On a fresh machine of this kind, from the project's root:

```
python3 -m pip install numpy scipy pytest
make test
```

`make test` runs the extractors' tests (pytest), then the sign-off, `signoff run signoff/tournel.toml` (about
8 minutes on 8 cores, 56 CPU-minutes). **Only a last line of SIGNOFF PASS is signed off**; SIGNOFF OPEN means
that everything that failed is on `signoff/pending`. CI runs `.ci/run`, which installs what it uses, prints
`signoff/pending` and its own time, and calls `make test`.

Needed: ngspice (45), `signoff` (the project's sign-off tool, on PATH), the SKY130 kit (sky130A) under
`$PDK_ROOT` with its combined ngspice models and sky130_fd_sc_hd cell netlists, Python 3.10 or newer with numpy
and scipy (pytest for the tests), GNU make, and patch (for the planted faults).

Other targets:
- `make sim CORNER=tt` runs the whole filter on transistors in ngspice: the AC response with the trim search,
  the output common mode and the start-up after EN (`signoff sim`, which prints "Not a sign-off").
- `make sim CORNER=all MC=1` adds the slow and fast corners and the fixed-seed mismatch run of the output CM.
- `make layout`, `make extract`, `make model`, `make datasheet`: not built yet; each says so and fails.

## Where things are

- `spice/`: one block a file. Leaves `tournel_amp`, `tournel_bias`, `tournel_capbank`, `tournel_ctrl`; levels
  `tournel_integ`, `tournel_core`, `tournel_filter`.
- `benches/`: plain ngspice decks (`cm`, `cmloop`, `wakeup`, `supply`, `powerdown`, `hd3`, `noise`, and the
  project's `amp`, `bias`, `cmstep`, `swing`, `lateref`, `latch`), the specification's bench
  (`fixture.spice`, with the supplies, reference and trim pins in `supplies.spice`), each integrator in the
  filter's conditions (`integrators.spice`), the trim-search command
  (`passband.py`) and the scripts that read raw files after a deck (`*_post.py`).
- `tournel/`: the raw-file reader, the extractors (passband edge and ripple, settling, wake-up, HD3,
  integrated noise) and the trim-code choice; tests in `tests/`, their inputs in `tests/cases/` beside their
  generator, planted faults in `tests/faults/`.
- `signoff/`: the configuration (`tournel.toml`), the locked limits' copy (`tournel.limits.toml`) and the open
  items (`pending`).
