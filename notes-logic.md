# Design failures of the logic (tournel_ctrl), for doc/failures.md

**L1. A port slew limit stops the stock flow.** What failed: with `set_max_transition 1.5 [current_design]` in
flow/tournel_ctrl.sdc (slow corner then ss_100C_1v60), `flow/run.sh` stopped in global placement (3_3_place_gp,
timing-driven repair_design) with `[CRITICAL RSZ-2008] buffering pin output8/X: wire step options empty`. Cause:
rst and rstb carry 1 pF each as a lumped port load, which no buffer can split, and the largest single cell, buf_16,
gives 1.496 ns into 1 pF at ss_100C_1v60 before any wire (buf_12 1.69 ns, buf_8 2.39 ns; OpenSTA on a one-cell
netlist, 5% late derate), so the resizer runs out of sizes and stops where it should report. Fix: no port slew
limit; the Liberty limits hold (finish report: no slew, capacitance or fanout violation). With the slow corner of
L2 the flow drives rst and rstb with buf_16: 2.01 ns edges at ss_n40C_1v60 into 1 pF (ctrl_flow, slow setup
report). On the cell's real load the edges are short (L4).

**L2. The first slow corner was not the slowest.** What failed: flow/config.mk first took ss_100C_1v60 as the
slow Liberty. At 1.6 V the kit's ss cells are slower cold: buf_8 into 1 pF takes 2.64 ns at ss_n40C_1v60 against
1.92 ns at ss_100C_1v60, and 0.37 against 0.31 ns into 50 fF (OpenSTA, build/scratch/sta/probe3.tcl, one cell).
Cause: temperature inversion at low supply; the channel's own slow corner is ss at -40 C and 1.62 V. Fix:
SLOW_LIB_FILES = ss_n40C_1v60 (ff_n40C_1v95 stays the fast one: the fastest of the four for hold). The flow then
sized rst and rstb up from buf_8 to buf_16 and th2 and th4 from buf_4 to buf_12; setup slack 1.21 ns, hold 0.51 ns
(ctrl_flow).

**L3. The netlist writer refused an escaped name as a bus.** What failed: tests/test_ctrl.py on
tests/cases/ctrl_small.v: `flow/netlist_to_spice.py` read `wire \n[1] ;` as a bus declaration. Cause: it took any
`[` in a declaration for a range. Fix: only a range right after the keyword is a bus; escaped names are written
with `_` for other characters (`n_1_`), and two names that SPICE would read as one are an error (tested).

**L4 (finding, not a failure). The outputs' real load is far under the 1 pF of the task.** The ctrl_load bench
(`signoff sim signoff/tournel.toml ctrl_load --corner tt`, the banks' switches at 0.654 V) reads the gates on rst
23.4 fF, on rstb 47.7 fF, on each th 21.6 fF and on pdb 2.7 fF. The SDC keeps 1 pF on rst and rstb as the task
gives it (switch gates and wiring), and takes 0.2 pF on each th and 0.05 pF on pdb: the gates and an allowance for
wiring, not a measured figure, since the channel has no layout yet.

**L5 (guard shown). No clock reads as an infinite slack.** With the virtual clock and port delays taken out of a
copy's SDC (build/scratch/noclk), the stock flow runs to the end and its 6_report.json gives
finish__timing__setup__ws = 1e+39 (6_finish.rpt: "worst slack max INF", report_checks "No paths found."); the
ctrl_flow bench stops with "ctrl_flow: the setup report at the slow corner has no path" and exit 1 (design-review
F15).
