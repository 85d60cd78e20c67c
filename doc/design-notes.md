# Tournel design notes

The channel as built: its blocks, the equations that size them, and the figures that show where they hold and
where they fail. **Run S2** is `make layout signoff` of 2026-12-24: both configurations, five corners, the
amplifier extracted from its layout (capacitance only), the rail, bias, capacitor banks and logic on their
schematics; 40 mismatch samples a corner for the output CM. Its per-corner values are in
`build/signoff/tournel/spec/values.csv` after a run. Run S1 is the first cut's sign-off, on the plan's first
revision.

## 1. Structure

| level | file | content |
|---|---|---|
| leaf | `spice/tournel_amp.spice` | three-stage pseudo-differential inverter amplifier with its CMFB, on vdda |
| leaf | `spice/tournel_rail.spice` | `tournel_rail`: servo replica, error amplifier, hvt pass device, decoupling; `tournel_rail_loop` brings the feedback input out for the margin bench |
| leaf | `spice/tournel_bias.spice` | reference mirror, iset, the VCM replica on vdda, `ok` |
| leaf | `spice/tournel_capbank.spice` | MIM base, seven graded trim units, reset switch |
| leaf | `spice/tournel_ctrl.spice` | kit standard cells: pdb, rst/rstb, thermometer decode |
| level | `spice/tournel_integ.spice` | amplifier and two capacitor banks |
| level | `spice/tournel_core.spice` | three integrators, the resistor network, bias, rail and logic, CMFB loops brought out |
| top | `spice/tournel_filter.spice` | the channel, each CMFB loop closed |
| layout | `layout/tournel_amp.tcl` | Magic script of the amplifier, written by `layout/gen_amp.py` from the netlist; `layout/rows.tcl` places and routes |

## 2. Ladder and dynamic-range scaling

Third-order 0.5 dB Chebyshev, g1 = g3 = 1.5963, g2 = 1.0967, ripple edge 1.00 MHz. Inverting integrators:
y1 = -(2 vin + y1 + y2)/(s C1 R), y2 = +(y1 + y3)/(s L2), y3 = -(y2 + y3)/(s C3 R); only integrator 2's inputs
are crossed. R = 20 kohm, tau0 = 159.2 ns: C1 = C3 = 12.70 pF, C2 = 8.73 pF on code 3. Integrator 1's output
is scaled by 0.75 and integrator 2's by 0.55 (design-review F5):

| from \ into | integrator 1 | integrator 2 | integrator 3 |
|---|---|---|---|
| vin | 13.33 k | | |
| y1 | 20 k (loss) | 27.27 k (crossed) | |
| y2 | 14.67 k | | 11.00 k |
| y3 | | 36.36 k (crossed) | 20 k (loss) |

The capacitors have no phase-lead resistor: on the rail the amplifier's excess phase is small, and a lead of
124 ohm raised the ripple at tt from 0.536 to 0.583 dB and lowered the edge from 1.019 to 0.972 MHz (tuning
sweep of the whole channel at tt on code 3, with the amplifier's first round on the rail).

## 3. The rail

Every inverter of the amplifiers, the CMFB and the VCM replica runs from vdda. A servo replica of two unit cells
(pfet_01v8_lvt 2 um, nfet_01v8_lvt 1 um, L = 0.5, self-biased) hangs from `iset`, which the bias feeds with
10 uA, so its node settles where a unit cell carries 5.0 uA; the loop makes vdda equal to it:

    I_cell(vdda) = 5.0 uA at every corner;  dI/I = (g/I) dV = 5 /V,  so 1 mV of servo error is 0.5 % of current
    T(0) = G_m R_g A_p,   G_m ~ 2k / (2/g_m1 + R_d),   A_p = g_mp / (g_L + g_ds)
    f_u = G_m A_p / ((1 + A_p) 2 pi C_m),    f_2 = (g_mp + g_L + g_ds) / (2 pi C_o)

The error amplifier has a standard-Vt NMOS pair (its inputs sit 0.13 V under vdd at ss_cold), tails copied from
the replica (it wakes with iset), R_d = 65 kohm between the sources, wide-swing cascoded 1:2 mirrors and a
push-pull common-source output that pulls the pass gate to 0.02 V at full drive (F12). The pass device is
pfet_01v8_hvt, 150 um at L = 0.15. The load is steep (199 unit cells, g_L about 5 mS), so A_p is small and
Miller compensation from the pass gate to vdda (C_m = 0.2 pF) splits the gate and output poles. In power-down the
pass gate goes to vdd, vdda and iset to vss.

| rail bench, run S2 | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| pm_deg (Tian probe at the feedback input) | 71.6 | 82.4 | 66.0 | 79.7 | 67.8 |
| vdda_v | 1.241 | 1.492 | 1.018 | 1.468 | 1.044 |
| headroom_v (vdd - vdda) | 0.559 | 0.128 | 0.962 | 0.152 | 0.576 |
| verr_mv (vdda - replica) | +0.10 | -1.78 | +1.11 | -2.28 | +0.07 |
| iamp_ua (one amplifier) | 340.3 | 332.9 | 347.1 | 331.6 | 345.0 |
| t_settle_us (EN to 1 %) | 0.259 | 0.266 | 0.232 | 0.266 | 0.243 |
| ripple_mv (1 MHz, 0.8 Vpp out) | 1.14 | **2.60** | 0.35 | **2.42** | 0.18 |
| irail_ua (rail and VCM replica) | 36.1 | 37.3 | 34.5 | 37.1 | 33.6 |

The ripple misses 2 mV at the 1.62 V cold corners, where the pass device works in triode and the loop gain
at low frequency is 38 dB against 52 at tt (open item).

## 4. Bias

iset: a PMOS source whose diode's cascode takes its gate from a diode hung from iset, so the reference device's
drain follows iset and the copy holds 10 uA with 0.12 V across its output at ss_cold:

    v(d1) = v(iset) - [vsg(xp4, 2 uA) - vsg(xps, 1.67 uA a unit)] = v(iset) - 14 to 16 mV

The VCM replica is one unit cell on vdda with 0.97 pF. `ok`: a 2 uA copy of the reference against a threshold
current made without it, then a 2 uA copy discharging 1.25 pF from vdd to a half unit cell's trip,
t_ok = t_x + C (vdd - v_trip) / 2 uA.

| bias bench, run S2 | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| t_ok_us | 0.627 | 0.648 | 0.605 | 0.624 | 0.500 |
| t_vcm_us (10 mV) | 0.234 | 0.242 | 0.223 | 0.228 | 0.237 |
| iset_ua | 10.01 | 9.91 | 10.10 | 9.94 | 10.01 |
| vcm_v | 0.654 | 0.717 | 0.599 | 0.644 | 0.671 |
| ibias_ua (with the 10 uA to iset) | 27.7 | 27.2 | 28.3 | 27.2 | 27.6 |
| ipd_na (bias and logic) | 8.8 | 7.5 | 26.0 | 7.2 | 43.1 |

The bench's `t_iset_us` (iset's current within 1 %) reads 0.44 us at tt while the iset node stays within 0.1 mV
from 0.15 us on: it follows the simulator's time step at the second channel's reference breakpoint, so no row
reads it.

## 5. The amplifier

Three inverting stages a side: an input stage of four unit cells, a gain stage of one, an output stage of twelve
and one cross-coupled cell; the inner stages are loaded by diode-connected and cross-coupled load cells of
longer L. A 6 pF MIM from each input to the output stage's input (bottom plate on the input) hands the signal
to the output stage above about 8 MHz. CMFB: two detector cells a side into cmd, three transimpedance cells with
a triode feedback pair (NMOS gate at vdda, L = 4; PMOS gate at vss, L = 1) and 0.4 pF across them, one CM
transconductor cell a side from cmi. At most two devices stand in series between vdda and vss.

    inner stage:  A_cm = gm_i / (gm_d + gm_c + g) < 0.5,   A_dm = gm_i / (gm_d - gm_c + g),  latch if gm_c > gm_d + g
    output:       A3 = gm3 / (G_L + g3 - gm_x3)            (one cross-coupled cell, Nauta's output-conductance term)
    feedforward:  v2/vin = (s Cff + gm2 A1(s)) / (g2 + s (Cff + Cv2)),  handover at gm2 A1 / Cff
    CMFB:         G = 2 gm_det Z_T gm_tc per output,  integrator CM gain |H| = gm_cm / G

Cells on vdda (operating points of single cells on an ideal servo, five corners): unit cell gm 88 to 123 uS,
gm/gds 19 (fs_hot) to 49 (ss_cold), input capacitance 7 to 8 fF. Load cells: l1 (Wp 2.8, Wn 0.5, L = 1), 1.9 uA,
trip -8.3 to +6.8 mV from the unit cell's; l2 (Wp 3.4, Wn 0.42, L = 4), 0.46 uA, trip -7.0 to +3.5 mV. With the
unit's Wp/Wn of 2 they tripped 40 to 85 mV low.

Finger table (one amplifier, tt), the F13 closure: gain from the inner stages' load differences, 40 MHz at 85 C
from the output stage, current from the cell count.

| stage | cell | cells a side | uA a side | role |
|---|---|---|---|---|
| input | unit | 4 | 20 | noise; common centroid |
| stage-1 diode / cross | l1 | 13 / 11 | 45.6 | CM gain about 0.43, DM about 3 |
| gain | unit | 1 | 5 | small gm2 for the handover |
| stage-2 diode / cross | l2 | 13 / 12 | 11.3 | CM gain 0.45, DM about 8 |
| output | unit | 12 | 60 | bandwidth at 85 C |
| output cross | unit | 1 | 5 | gain |
| detector / CM transconductor | unit | 2 / 1 | 15 | |
| transimpedance | unit | 3 (shared) | 15 | |
| total | | | 340 (amp bench, tt) | |

| amp bench, run S2 | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| adc_db | 53.8 | 57.4 | **47.7** | 57.6 | **44.3** |
| ugb_mhz | 70.1 | 84.5 | 58.4 | 81.4 | 60.1 |
| pm_deg (DM, in the integrator) | 150.6 | 148.5 | 152.1 | 146.4 | 154.8 |
| idd_ua | 340.1 | 332.1 | 346.9 | 330.8 | 344.9 |
| gm_cm_us | 236 | 268 | 199 | 269 | 187 |
| g_cmfb_us | 12620 | 13500 | 5160 | 6275 | 3117 |
| cm_err_mv | 0.33 | 0.32 | 0.41 | 0.71 | -0.15 |

50 dB fails at the hot corners, where the unit cell's gm/gds is 19 to 25 and each inner stage, held below a CM
gain of 0.5 with one or two load cells of latch margin, gives 3 to 8. The loop gain flattens near 0 dB above
60 MHz (the integrating capacitor feeds the input), so the bandwidth figure moves by several MHz with small
changes.

Noise split at tt (one amplifier in a lossy integrator, 10 kHz to 1 MHz, first round of this amplifier): stage-1
loads 40.1 uVrms, stage-1 input 33.1, the 20 kohm resistors 28.7, stage-2 input 17.7, stage-2 loads 17.2, output
stage and CMFB about 1. The loads give more than the input devices, because A_cm < 0.5 needs gm_d + gm_c > 2 gm_i;
the fourth input cell (loads scaled alike) took the channel's noise at tt from 118.7 to 105.9 uVrms. Run S2:
88.1 (sf_cold) to 132.1 uVrms (fs_hot), against the stretch row's 150.

## 6. Trim and the passband-edge budget

Eight codes, C(code) = C(3) 1.05^(code - 3): each unit 5 % of the capacitance below it, 0.864 to 1.216 of code 3.
The code is chosen at the corner's process, 27 C and 1.8 V, then held.

| term (RC-typical corners) | budget | run S2 |
|---|---|---|
| quantisation (tt centred on code 3) | +/-1.0 % | tt 0.993 MHz on code 3; sf 0.983, fs 1.022 on code 3 |
| temperature, with the amplifier's gm following 1/T on the rail | +2.9 / -3.2 % with -/+ 1.0 % | tt +0.1 / -0.3 %; sf +0.7 / -1.3 %; fs -1.8 / +3.4 % |
| extraction after trim | +/-0.3 % | the amplifier extracted in every row |
| result | 0.94 to 1.06 MHz | tt 0.994 / 0.990, sf_cold 0.990 / 0.970, fs_hot 1.003 / 1.056 (-40 / 85 C): met |

At the RC-extreme corners the code search runs out: ss_cold's code 3 reads 0.768 MHz and code 0 0.893 / 0.880
at -40 / 85 C; ff_hot's code 3 reads 1.367 MHz and code 7 1.104 / 1.118 (design-review F10; third attempt in the
design failures). Ripple (a row of the project's own, 0.6 dB): 0.56 to 0.59 dB at tt, up to 0.78 dB at fs_hot
85 C, where the amplifier is weakest.

## 7. Common-mode loops

Each integrator's own loop: H(s) = (sC - gm_cm) / (G + sC(1 + R(G + gm_cm))), |H| = gm_cm / G at low frequency.
Run S2, cmloop: largest CM gain -16.6 dB (ff_hot) against -6; CMFB margin 54.2 (ss_cold) to 75.5 deg, 56.7 to
62.8 at tt. The phase has a plateau of -115 to -125 degrees from 5 to 20 MHz (the output CM pole and the
capacitors' doublet), and the 0.4 pF across the transimpedance cells sets where the crossover lands on it; a
larger capacitor brings its right-half-plane zero gm_ti/(2 pi Cc) down into the loop. cmstep: settles within
221 ns (sf_cold), ends within 6.6 mV of VCM. Between integrators, the crossed wires close positive CM loops of
gain |H1 H2| and |H2 H3| ("Stability Analysis of Fully-Differential Active-RC Filters with CMFB Networks",
sections 2 and 3): about -40 dB at worst (ff_hot, integrators 1 and 2) from run S2's CM gains; the latch bench returns from a latched guess to
within 0.70 mV of VCM at every corner. Output CM: -0.15 to +0.69 mV; 40 mismatch samples within -19.5 to
+24.5 mV at 3 sigma (sf_cold worst).

## 8. Wake-up

EN starts the bias, the rail and the amplifiers at once, with the capacitors shorted. iset within 1 % by about
0.15 us, vdda within 1 % by 0.23 to 0.27 us (rail bench), VCM within 10 mV by 0.22 to 0.24 us (bias bench), `ok`
at 0.50 to 0.65 us, 0.26 to 0.41 us after VCM. The wake-up row reads 0.50 to 0.65 us, the release itself (run
S2).

## 9. Layout

`layout/rows.tcl` places kit devices (Magic's generators, top gate contacts, guard rings in li) in an NMOS row
and a PMOS row with one routing channel between them: on each device m2 straps for gate, source and drain; m3
stubs at columns of 1.6 um, NMOS and PMOS on alternate half-pitches so no two meet; one m4 track a net, spanning
only its own devices. MIM plates stand in the PMOS row, at most 30 um a side (a larger capacitor is k x k
plates). `layout/gen_amp.py` writes the device table: side a on the left, side b mirrored on the right, the input
cells and the detectors in common centroid (ABBA) at the centre with a dummy at each end of both rows, the
CMFB's shared devices and its capacitor between the two halves of the centroid group, each side's feedforward
plates at its own end.

![layout](tournel_amp_layout.png)

The picture is `make layout-png` of run S2's layout: 36,796 um^2, a strip about 600 um long. DRC (Magic's full
rules and KLayout's deck) and LVS (netgen) pass (run S2). The CMFB margin on the extracted amplifier (ampcm, `make
ampcm`) is 55.0 (ss_cold) to 72.8 deg, 57.4 at tt, against 59.6 on the schematic at tt (ampcm --schematic): the wiring adds
capacitance on cmd and cmo.

## 10. Crossings and what fails

`make crossings` runs each block's shortest bench at the four corners between the locked ones; the results are
in "Crossings" (`doc/crossings.md`). Every block holds its budget there but the bias: `ok` comes 0.757 us after
EN at ff with RC high and 0.797 us at ss -40 C with RC high at 1.98 V, over the 0.7 us of ok_time, since the
delay capacitor's high corner meets the highest supply (design failures). Open, with figures, in the open items: the passband edge at ss_cold and
ff_hot (out of reach with the trim allowed), the amplifier's 50 dB at ff_hot and fs_hot, the ripple at the hot
corners and ss_cold -40 C, integrator swing at ss_cold, the rail's ripple at the 1.62 V cold corners; not built:
the model, the logic's RTL flow and the datasheet.

## 12. Logic

`rtl/tournel_ctrl.sv` is combinational: pdb = en; rstb = en and ok, rst its complement, so the capacitors stay
shorted until `ok` while EN is high and are shorted again at once when EN falls; th_i = code > i with code =
4 trim2 + 2 trim1 + trim0, with no dependence on EN, so the trim holds in power-down. The self-checking bench
`rtl/tb_tournel_ctrl.sv` holds its own reference model and runs every trim code through every order of EN and
`ok` edges, `ok` toggling while EN is low, and a start from unknown inputs; it counts mismatches and any x or z
on an output at a check after EN falls (ctrl_sim: 2792 checks, 1424 of them with EN low).

`flow/run.sh` runs the stock OpenROAD flow on sky130hd into `build/flow` with CORNERS = slow fast: ss_n40C_1v60
(at 1.6 V the kit's ss cells are slower cold than hot) and ff_n40C_1v95, the fastest Liberty the kit ships, 30 mV
short of the channel's 1.98 V. The SDC (`flow/tournel_ctrl.sdc`) gives a virtual clock of 10 ns with 3 ns of
input and output delay outside the block at each side, a 5 % derate, inputs driven by inv_1, 1 pF on rst and
rstb (the six banks' reset switches, 23 and 48 fF of gates by ctrl_load, and their wiring) and 0.2 pF on each th.
`flow/report.tcl` writes each output's worst setup and hold path at each corner, and ctrl_flow stops on an output
with no path (design-review F15). The die is 80 by 80 um with a 10 um margin: from utilisation alone the core is
20 um wide and the met4 straps stop the power grid.

`flow/netlist_to_spice.py` writes the routed `6_final.v` as `spice/tournel_ctrl.spice`: 23 kit cells (rst and
rstb on buf_16, six clkdlybuf4s15_1 that the hold repair put on the inputs), cells with no devices dropped, kit
pin order, power to vdd and vss. ctrl_flow writes it again from each run and the row logic_spice_up_to_date compares
it with the committed file; ctrl_truth runs the cell on transistors through its 32 input vectors at every corner
with the SDC's loads. With the routed cell rst falls 0.3 to 0.7 ns before rstb rises (the hand-written cell
held them within 0.02 ns); wake-up and the late-reference rows read the same to 2 ns.
