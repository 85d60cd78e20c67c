.include tournel_integ.spice
.subckt tournel_core inp inn outp outn vcm iref en trim0 trim1 trim2 vdd vss
+ cmo1 cmi1 cmo2 cmi2 cmo3 cmi3

* res_high_po 1.41 um wide: 277.89 ohm of heads plus 230.31 ohm/um. r = 20 kohm; integrator 1 scaled by 0.75,
* integrator 2 by 0.55 (input resistors raised by 1/a, the resistors it drives lowered by a)
xbias iref en vdda vcm iset ok vdd vss tournel_bias
xrail iset pdb vdda vdd vss tournel_rail
xctrl en ok trim0 trim1 trim2 pdb rst rstb th0 th1 th2 th3 th4 th5 th6 vdd vss tournel_ctrl

* integrator 1: y1 = -(2 vin + y1 + y2)/(s C1 R), scaled by 0.75
xi1 s1p s1n y1p y1n cmo1 cmi1 vdda rst rstb th0 th1 th2 th3 th4 th5 th6 vdd vss tournel_integ
+ c=12.70p
xrin1p inp s1p vss sky130_fd_pr__res_high_po w=1.41 l=56.69
xrin1n inn s1n vss sky130_fd_pr__res_high_po w=1.41 l=56.69
xr11p y1p s1p vss sky130_fd_pr__res_high_po w=1.41 l=85.63
xr11n y1n s1n vss sky130_fd_pr__res_high_po w=1.41 l=85.63
xr12p y2p s1p vss sky130_fd_pr__res_high_po w=1.41 l=62.48
xr12n y2n s1n vss sky130_fd_pr__res_high_po w=1.41 l=62.48

* integrator 2: y2 = +(y1 + y3)/(s L2), scaled by 0.55: inputs crossed
xi2 s2p s2n y2p y2n cmo2 cmi2 vdda rst rstb th0 th1 th2 th3 th4 th5 th6 vdd vss tournel_integ
+ c=8.73p
xr21p y1n s2p vss sky130_fd_pr__res_high_po w=1.41 l=117.21
xr21n y1p s2n vss sky130_fd_pr__res_high_po w=1.41 l=117.21
xr23p outn s2p vss sky130_fd_pr__res_high_po w=1.41 l=156.68
xr23n outp s2n vss sky130_fd_pr__res_high_po w=1.41 l=156.68

* integrator 3: y3 = -(y2 + y3)/(s C3 R), the output
xi3 s3p s3n outp outn cmo3 cmi3 vdda rst rstb th0 th1 th2 th3 th4 th5 th6 vdd vss tournel_integ
+ c=12.70p
xr32p y2p s3p vss sky130_fd_pr__res_high_po w=1.41 l=46.56
xr32n y2n s3n vss sky130_fd_pr__res_high_po w=1.41 l=46.56
xr33p outp s3p vss sky130_fd_pr__res_high_po w=1.41 l=85.63
xr33n outn s3n vss sky130_fd_pr__res_high_po w=1.41 l=85.63
* (y3 is the output itself, so integrator 2 takes outp and outn crossed)
.ends tournel_core
