# Tournel

Tournel is one channel (I; Q is an identical instance) of the baseband filter of a duty-cycled 2.4 GHz receiver
on SKY130, 1.8 V devices only: a third-order, 0.5 dB-ripple Chebyshev active-RC low-pass with a 1.00 MHz
passband that wakes within 1.5 us of EN. Its three integrators use tail-less pseudo-differential inverter
amplifiers whose output common mode is held by a rail-to-rail inverter CMFB (inverter detectors, a
transimpedance inverter with an NMOS-parallel-triode-PMOS feedback resistor, a CM transconductor). Every inverter
runs from `vdda`, a rail regulated so that a unit inverter cell carries 5 uA at every corner; the set point is
the trip voltage of a replica inverter on that rail, brought out as VCM. The amplifier with its CMFB is drawn in
Magic and simulated extracted in the channel. The logic is RTL taken through the stock OpenROAD flow, and its routed
netlist is what the channel simulates. A Verilog-A model of the channel agrees with the transistors' passband edge
within 0.3 % at every corner. The datasheet is [doc/datasheet.md](doc/datasheet.md).

```
            trim0..2 (static)          en                       iref (10 uA in)
                 |                      |                           |
                 v                      v                           v
          +-------------+ rst, th  +---------+  pdb    +--------+  iset  +--------+
          | capbanks x6 |<---------| ctrl    |-------->|  bias  |------->|  rail  |---> vdda: amplifiers,
          +-------------+          +---------+<--ok----+--------+        +--------+     VCM replica
                                                          | vcm (pin): trip of a replica inverter on vdda
 inp -Rin-+-[C1]-+     +-R-+-[C2]-+     +-R-+-[C3]-+
 inn -Rin-| AMP1 |-v1--+   | AMP2 |-v2--+   | AMP3 |-v3-+--> outp/outn   (2 pF to vss, 20 kohm to VCM per side)
          +-R1d--+ crossed +------+         +-R3d--+    |
             ^------- R --------- v2          ^--- R --- v3
```

Pins: `inp inn outp outn vcm iref en trim0 trim1 trim2 vdd vss`. Integrator 2's inputs are crossed; integrator
1's and 2's outputs are scaled by 0.75 and 0.55 for dynamic range.

## Results

All figures from **run S7**: `make signoff` of 2026-12-25 on the revised amplifier (`signoff run` of
`signoff/tournel.toml` and `signoff/tournel_amp.toml`), five corners (tt 1.8 V 27 C; ss_cold 1.62 V -40 C RC high;
ff_hot 1.98 V 85 C RC low; sf_cold 1.62 V -40 C; fs_hot 1.62 V 85 C), the amplifier extracted from its layout
(capacitance only), the logic from its routed netlist, the rail, bias and capacitor banks on their schematics. The
channel's configuration ends **SIGNOFF OPEN** when every failure is on `signoff/pending` (run S7 read an earlier
list: three rows it met were still on it and wakeup_mismatch_aim was not, so it printed SIGNOFF FAIL; the list is
now brought up to that run), the drawn amplifier's **SIGNOFF PASS**.

| row (specification) | limit | tt | worst over the corners | status |
|---|---|---|---|---|
| passband edge after trim, -40 / 85 C | 0.94 to 1.06 MHz | 1.000 / 0.964 | 0.869 (ss_cold 85 C), 1.101 (ff_hot -40 C) | met at tt, sf_cold, fs_hot; out of reach at ss_cold and ff_hot (trim range) |
| passband ripple, -40 / 85 C | <= 0.6 dB | 0.556 / 0.545 | 0.576 (fs_hot 85 C) | met |
| output CM - VCM, zero differential input | +/-40 mV | 0.29 | -1.49 (fs_hot) | met |
| output CM - VCM, zero differential input, mean +/- 3 sigma of 40 samples | +/-40 mV | -20.3 / +25.5 | -21.6 (fs_hot) / +27.0 (sf_cold) | met |
| each integrator's CM gain, CMFB active | <= -6 dB | -22.0 | -20.6 (ff_hot) | met |
| each integrator's CM loop phase margin | >= 50 deg | 64.7 | 60.6 (ss_cold) | met |
| amplifier DM phase margin in its integrator (double injection) | >= 50 deg | 92.4 | 90.8 (sf_cold) | met |
| rail loop phase margin | >= 50 deg | 74.5 | 69.0 (ff_hot) | met |
| drawn amplifier's CMFB phase margin, extracted | >= 50 deg | 64.1 | 61.5 (ss_cold) | met |
| wake-up from EN | <= 1.5 us | 0.360 | 0.372 (ss_cold) | met |
| wake-up, mean + 3 sigma of 20 mismatch samples (tt, ss_cold, fs_hot) | <= 1.5 us | 1.075 | 1.240 (ss_cold) | met |
| enabled supply current (tt only) | <= 1.5 mA | 1.283 | | met |
| power-down current (ff_hot only, code 7) | <= 1 uA | | 0.040 | met |
| rail ripple | <= 2 mV | 1.24 | 3.14 (ss_cold) | unmet at ss_cold and sf_cold |
| integrator swing at 0.9 MHz against the output | <= 1 | 0.96 | 1.248 (ss_cold) | unmet at ss_cold |
| model passband edge against transistors | +/-3 % | -0.06 | -0.14 (ss_cold) | met |
| logic against its reference model; unknown outputs after EN falls | 0; 0 | 0; 0 | | met |
| logic setup and hold slack, slow and fast flow corners, 5 % derate | >= 0 ns | | 1.208 (setup), 0.507 (hold) | met |
| logic routing DRC, antenna and unrouted nets | 0 | 0 | | met |
| HD3, 200 kHz, 0.8 Vpp (stretch) | <= -50 dBc | -75.4 | -66.7 (fs_hot) | met |
| output noise 10 kHz to 1 MHz (stretch) | <= 150 uVrms | 101.7 | 123.5 (fs_hot) | met |

A large output signal lowers the mean output common mode, because the inverter detectors rectify it; no bench of
the channel's measures the output common mode under signal.

The project's own rows in the same run, the amplifier's revision first. Met: DC gain 51.3 dB at worst (fs_hot)
against 50; DM margin 90.8 deg at worst against 60; the DM loop crossing 38.8 (ff_hot) to 56.2 MHz, 2.04 to 2.38
times run S4's at each corner; CM margin 60.6 deg at worst against the aim of 55; supply current 1.283 mA against
the aim of 1.35; noise 123.5 uVrms at worst against the aim of 132.1 (run S4's). Open: the DM loop gain at its 180
deg crossings, 10.8 to 24.3 dB (two right-half-plane poles: the loop is stable by encircling -1 twice, which the
bench's half-turn count shows); wake-up under mismatch 1.075 to 1.240 us against the aim of 1.0; the fitted
model's wide edge 2.156 MHz at fs_hot 85 C against 1.90 to 2.10 (met at tt and sf_cold). Met also: unity-gain
bandwidth 81.2 MHz at worst; vdda within 1 % 0.22 to 0.25 us after EN; `ok` 0.29 to 0.37 us after EN; the late
reference released 0.28 to 0.38 us after it arrives; no CM latch (1.54 mV at worst); CM step settled within 122
ns; trim steps 4.87 to 4.95 % against 5 %; the ladder's resistors on the kit within 0.009 % of the model's table;
with EN tied to vdd during a supply ramp the capacitors released at vdd 1.26 V (tt) and 1.53 V (ss_cold), the
channel settled by 1.62 V; the routed logic on transistors gives every output right at all 32 input vectors and
five corners. DRC and LVS of the drawn amplifier pass; the four planted faults (two in circuits, one in the
layout, one in the logic) are caught. The model's two-tone and long-spectrum records are in the design notes,
section 11: they are the model's, whose only non-linearity is the output clip, and they do not predict the
transistors' distortion. Every row with its limit, worst figure, corner and tag (model, schematic or extracted),
every figure at each corner, and the plots are in the datasheet. The reasoning, budgets and open causes are in
the design notes, each design failure with its cause and fix in the design failures, each review finding's guard
in the review table, and the crossings' figures in "Crossings" (all in `doc/`).

## Set up, run and test

On a fresh machine of this kind, from the project's root:

```
python3 -m pip install numpy scipy matplotlib pytest
make test
```

`make test` runs the Python tests (pytest), draws the amplifier (`make layout`), runs `signoff run` on both
configurations in `signoff/` (the drawn amplifier's configuration judges its CMFB margin on the extraction), the model's records (`make records`) and writes a datasheet from that
run into `build/datasheet/` (`.ci/run` on a clean clone with an empty HOME of 2026-12-25 on the revised amplifier: 2423 s wall and 256 CPU-minutes on 8 cores, over the 30 minutes aimed at; run S4: 1673 s). **Only a last line of SIGNOFF PASS is signed
off**; SIGNOFF OPEN means that everything that failed is on `signoff/pending`. CI runs `.ci/run`, which checks for
the tools, installs the Python packages, prints `signoff/pending` and its own time, and calls `make test`.

Needed: ngspice (45), Magic (8.3), `signoff` (the project's sign-off tool, on PATH; it runs Magic, netgen and
KLayout for DRC and LVS), the SKY130 kit (sky130A) under `$PDK_ROOT` with its combined ngspice models, Magic
technology, and sky130_fd_sc_hd cells (SPICE, Liberty, LEF), OpenVAF (the model), Icarus Verilog 12 or newer
(`iverilog -g2012`, the logic's bench), Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (the
logic's flow), Python 3.11 or newer, GNU make, and patch (for the planted faults). The Python packages the
project imports are numpy, scipy and matplotlib (the datasheet's plots); pytest runs the tests. KLayout's Python
module draws the layout's picture (`make layout-png`).

Other targets:
- `make sim CORNER=tt` runs the whole filter on transistors in ngspice: the AC response with the trim search,
  the output common mode and the start-up after EN (`signoff sim`, which prints "Not a sign-off").
- `make sim CORNER=all MC=1` adds the slow and fast corners and the fixed-seed mismatch runs of the output CM and
  the wake-up.
- `make wakeup-mc` runs the wake-up over 40 fixed-seed mismatch samples at every corner (outside CI; `JOBS=N`
  simulations at once, 2 by default) and writes each corner's mean, sigma, mean + 3 sigma, least and greatest to
  `build/wakeup_mc/wakeup_mc.md`.
- `make layout` draws the amplifier with its CMFB in Magic from the kit's device generators (every pair of
  a/b cells in common centroid about one axis) into `build/layout/tournel_amp.gds`; `make extract` runs DRC and LVS
  (`signoff run signoff/tournel_amp.toml --only drc,lvs,pex`) and writes the extracted netlist
  (`signoff extract`), which every channel bench simulates through the `layout` key in `signoff/tournel.toml`.
- `make crossings` runs each block's shortest bench at the four corners between the locked ones and writes
  `doc/crossings.md` (outside CI).
- `make model` compiles `model/tournel.va` with OpenVAF and runs the model bench, the model against the
  transistors at the passband row's code, and the model's wide edge at its own code (`CORNER=all` for every
  corner).
- `make twotone`, `make spectrum` (both: `make records`) run the model's two-tone and long-spectrum records at tt
  into `build/model/`.
- `make datasheet` writes `doc/datasheet.md` and its plots from the last `make signoff` (it runs
  it when no report is there, and refuses a report older than the sources it names) and the model's records;
  `RUN=...` names the run in it.
- `make ctrl` runs the logic through the stock flow into `build/flow` and writes `spice/tournel_ctrl.spice` from
  the routed netlist.

## Where things are

- `spice/`: one block a file. Leaves `tournel_amp`, `tournel_rail`, `tournel_bias`, `tournel_capbank`,
  `tournel_ctrl` (generated from the routed logic); levels `tournel_integ`, `tournel_core`, `tournel_filter`.
- `rtl/`: the logic (`tournel_ctrl.sv`) and its self-checking bench; `flow/`: the stock flow's configuration,
  SDC, run script, report script and the netlist-to-SPICE writer.
- `model/`: the Verilog-A model (`tournel.va`) and its stand-in for the channel in the bench
  (`tournel_model.spice`).
- `layout/`: `rows.tcl` (placement and routing of kit devices in two rows), `gen_amp.py` (writes
  `tournel_amp.tcl` from the amplifier's netlist), `png.py` (the layout's picture).
- `benches/`: plain ngspice decks (`cm`, `cmloop`, `wakeup`, `supply`, `powerdown`, `hd3`, `noise`, `amp`, `rail`,
  `ampcm`, and the project's `bias`, `cmstep`, `swing`, `lateref`, `latch`, `trimstep`, `supplyramp`), the
  resistors' heads and sheet on the kit (`reshead.py`), the wake-up's mismatch summary (`wakeup_mc.py`), the specification's bench
  (`fixture.spice`, with the supplies, reference and trim pins in `supplies.spice`), each integrator in the
  filter's conditions (`integrators.spice`), the trim-search command (`passband.py`), the model bench
  (`model.py`) and its records (`model_records.py`, `model_records.toml`), the logic's benches (`ctrl_sim.py`,
  `ctrl_flow.py`, `ctrl_truth.sp`, `ctrl_load.sp`), the scripts that read raw files after a deck (`*_post.py`)
  and the crossings (`crossings.py`, `crossings.toml`).
- `tournel/`: the raw-file reader, the extractors (passband edge and ripple, settling, wake-up, HD3, integrated
  noise), the trim-code choice, the model's fits and the datasheet; tests in `tests/`, their inputs in `tests/cases/` beside their generator,
  planted faults in `tests/faults/`.
- `signoff/`: the configurations (`tournel.toml`, models; `tournel_amp.toml`, the drawn amplifier), the locked
  limits' copies and the open items (`pending`).
- `doc/`: the datasheet with its plots, design notes, design failures, the review table (`design_review.rst`),
  crossings, the layout's picture.
