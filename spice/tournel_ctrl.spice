* tournel_ctrl: Tournel's control logic, sky130_fd_sc_hd cells instantiated in SPICE (leaf; leakage only).
*   pdb  = en, buffered for the gates of three amplifiers' footers and the bias (a few pF)
*   rst  = NOT(en AND ok), rstb = en AND ok: the six capacitor banks' reset transmission gates, about 1 pF a rail;
*          rst falling and rstb rising (the release, where charge injection counts) cross mid-rail together
*   th0..th6 = thermometer decode of k = 4*trim2 + 2*trim1 + trim0 (th_i = k > i); a function of the static trim
*          pins alone, so it holds its value in power-down and nothing toggles at wake
* Cell port order (kit netlist): inputs..., VGND VNB VPB VPWR, output.
.subckt tournel_ctrl en ok trim0 trim1 trim2 pdb rst rstb th0 th1 th2 th3 th4 th5 th6 vdd vss
* enable buffer: buf_16 charges about 3 pF of footer gates in about 1 ns at tt
xpdb en vss vss vdd vdd pdb sky130_fd_sc_hd__buf_16
* reset pair. a = NAND(en, ok) is the rst polarity; rstb takes one inversion (a -> 4 x inv_16), rst two
* (a -> inv_16 -> 4 x inv_16). Four inv_16 a rail make 1 pF edges short (about 0.15 ns to mid-rail at tt), which
* keeps the corner-dependent N/P imbalance small; the inv_16 pre-driver makes rst's extra stage short; the
* cross-coupled inv_4 pair pulls the two rails' crossings together. Simulated release skew (rstb rise minus
* rst fall at mid-rail, 1 pF each, bias bench of run S1): -58 to +53 ps over the five corners.
xna en ok vss vss vdd vdd a sky130_fd_sc_hd__nand2_4
xpre a vss vss vdd vdd b sky130_fd_sc_hd__inv_16
xr0 b vss vss vdd vdd rst sky130_fd_sc_hd__inv_16
xr1 b vss vss vdd vdd rst sky130_fd_sc_hd__inv_16
xr2 b vss vss vdd vdd rst sky130_fd_sc_hd__inv_16
xr3 b vss vss vdd vdd rst sky130_fd_sc_hd__inv_16
xrb0 a vss vss vdd vdd rstb sky130_fd_sc_hd__inv_16
xrb1 a vss vss vdd vdd rstb sky130_fd_sc_hd__inv_16
xrb2 a vss vss vdd vdd rstb sky130_fd_sc_hd__inv_16
xrb3 a vss vss vdd vdd rstb sky130_fd_sc_hd__inv_16
xk1 rst vss vss vdd vdd rstb sky130_fd_sc_hd__inv_4
xk2 rstb vss vss vdd vdd rst sky130_fd_sc_hd__inv_4
* thermometer decode (static; minimum cells, the banks' switch gates are small)
xt0 trim0 trim1 trim2 vss vss vdd vdd th0 sky130_fd_sc_hd__or3_1
xt1 trim1 trim2 vss vss vdd vdd th1 sky130_fd_sc_hd__or2_1
xt2 trim1 trim0 trim2 vss vss vdd vdd th2 sky130_fd_sc_hd__a21o_1
xt3 trim2 vss vss vdd vdd th3 sky130_fd_sc_hd__buf_1
xt4 trim1 trim0 trim2 vss vss vdd vdd th4 sky130_fd_sc_hd__o21a_1
xt5 trim2 trim1 vss vss vdd vdd th5 sky130_fd_sc_hd__and2_1
xt6 trim2 trim1 trim0 vss vss vdd vdd th6 sky130_fd_sc_hd__and3_1
.ends tournel_ctrl
