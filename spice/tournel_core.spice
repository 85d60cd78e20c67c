* tournel_core: the whole Tournel channel with each integrator's CMFB loop (cmo_k, cmi_k) brought out.
* tournel_filter joins each cmo_k to its cmi_k; the cmloop bench breaks one of them at a time.
*
* Leapfrog simulation of the doubly terminated 0.5 dB third-order Chebyshev ladder C1-L2-C3 (g1 = g3 = 1.5963,
* g2 = 1.0967), R = 20 kohm and tau0 = 1/(2 pi 1 MHz), so the centre-code capacitors are C1 = C3 = 12.70 pF and
* C2 = 8.73 pF. Dynamic-range scaling (design-review F5): integrator 1's output is scaled by a1 = 0.75 and
* integrator 2's by a2 = 0.55, by raising their input resistors by 1/a and lowering the resistors they drive by
* a, so no amplifier swings more than the output near the edge. Resistor from y_j into integrator k:
* R a_j / a_k; the input resistor R/(2 a1):
*   integrator 1 (lossy, straight): Rin 13.33 k, loss 20 k, from y2 14.67 k
*   integrator 2 (lossless, inputs crossed: the only inversion the leapfrog needs): from y1 27.27 k, from y3 36.36 k
*   integrator 3 (lossy, straight): from y2 11.00 k, loss 20 k
* res_high_po 1 um wide: 380 ohm of heads plus 324.8 ohm/um of body (the kit's model at 27 C), l = (R-380)/324.8.
* The bench's 500 ohm a side adds to Rin, which only scales the gain (-0.32 dB).
* Each integrator's phase-lead resistor rz scales as 1/C, so every integrator's zero sits at the same 63 MHz.
.include tournel_integ.spice
.subckt tournel_core inp inn outp outn vcm iref en trim0 trim1 trim2 vdd vss
+ cmo1 cmi1 cmo2 cmi2 cmo3 cmi3

xbias iref en vcm vbn vbp ok vdd vss tournel_bias
xctrl en ok trim0 trim1 trim2 pdb rst rstb th0 th1 th2 th3 th4 th5 th6 vdd vss tournel_ctrl

* integrator 1: y1 = -(2 vin + y1 + y2)/(s C1 R), scaled by 0.75
xi1 s1p s1n y1p y1n cmo1 cmi1 vbn vbp pdb rst rstb th0 th1 th2 th3 th4 th5 th6 vdd vss tournel_integ
+ c=12.70p rz=200
xrin1p inp s1p vss sky130_fd_pr__res_high_po w=1 l=39.88
xrin1n inn s1n vss sky130_fd_pr__res_high_po w=1 l=39.88
xr11p y1p s1p vss sky130_fd_pr__res_high_po w=1 l=60.41
xr11n y1n s1n vss sky130_fd_pr__res_high_po w=1 l=60.41
xr12p y2p s1p vss sky130_fd_pr__res_high_po w=1 l=43.99
xr12n y2n s1n vss sky130_fd_pr__res_high_po w=1 l=43.99

* integrator 2: y2 = +(y1 + y3)/(s L2), scaled by 0.55: inputs crossed
xi2 s2p s2n y2p y2n cmo2 cmi2 vbn vbp pdb rst rstb th0 th1 th2 th3 th4 th5 th6 vdd vss tournel_integ
+ c=8.73p rz=291
xr21p y1n s2p vss sky130_fd_pr__res_high_po w=1 l=82.80
xr21n y1p s2n vss sky130_fd_pr__res_high_po w=1 l=82.80
xr23p outn s2p vss sky130_fd_pr__res_high_po w=1 l=110.79
xr23n outp s2n vss sky130_fd_pr__res_high_po w=1 l=110.79

* integrator 3: y3 = -(y2 + y3)/(s C3 R), the output
xi3 s3p s3n outp outn cmo3 cmi3 vbn vbp pdb rst rstb th0 th1 th2 th3 th4 th5 th6 vdd vss tournel_integ
+ c=12.70p rz=200
xr32p y2p s3p vss sky130_fd_pr__res_high_po w=1 l=32.70
xr32n y2n s3n vss sky130_fd_pr__res_high_po w=1 l=32.70
xr33p outp s3p vss sky130_fd_pr__res_high_po w=1 l=60.41
xr33n outn s3n vss sky130_fd_pr__res_high_po w=1 l=60.41
* (y3 is the output itself, so integrator 2 takes outp and outn crossed)
.ends tournel_core
