* Each of Tournel's three integrators in the filter's conditions, for the decks that measure one integrator's
* common mode (cmloop, cmstep): its own input resistors (driven from `src`), its loss resistor and capacitors at
* the centre code, the resistors it drives returned to `cm` (they end on other integrators' virtual grounds;
* `cm` is VCM through the bench's buffer), and for integrator 3 the specification's 20 kohm and 2 pF loads.
* cmo and cmi are the integrator's CMFB loop, joined or broken by the deck. Resistor lengths, capacitances and
* phase-lead resistors are tournel_core's (tests/test_benches.py checks it).
.include ../spice/tournel_integ.spice

* integrator 1: Rin (with the source's 500 ohm) and the resistor from y2 are its inputs; it drives its loss
* resistor and 27.27 k into integrator 2
.subckt fix_integ1 src cm yp yn cmo cmi vbn vbp pdb rst rstb th0 th1 th2 th3 th4 th5 th6 vdd vss
xi sp sn yp yn cmo cmi vbn vbp pdb rst rstb th0 th1 th2 th3 th4 th5 th6 vdd vss tournel_integ c=12.70p rz=200
rsp src ip 500
rsn src in 500
xrip ip sp vss sky130_fd_pr__res_high_po w=1 l=39.88
xrin in sn vss sky130_fd_pr__res_high_po w=1 l=39.88
xrbp src sp vss sky130_fd_pr__res_high_po w=1 l=43.99
xrbn src sn vss sky130_fd_pr__res_high_po w=1 l=43.99
xrlp yp sp vss sky130_fd_pr__res_high_po w=1 l=60.41
xrln yn sn vss sky130_fd_pr__res_high_po w=1 l=60.41
xrop yp cm vss sky130_fd_pr__res_high_po w=1 l=82.80
xron yn cm vss sky130_fd_pr__res_high_po w=1 l=82.80
.ends fix_integ1

* integrator 2: the resistors from y1 and y3 are its inputs; it drives 14.67 k and 11 k
.subckt fix_integ2 src cm yp yn cmo cmi vbn vbp pdb rst rstb th0 th1 th2 th3 th4 th5 th6 vdd vss
xi sp sn yp yn cmo cmi vbn vbp pdb rst rstb th0 th1 th2 th3 th4 th5 th6 vdd vss tournel_integ c=8.73p rz=291
xrap src sp vss sky130_fd_pr__res_high_po w=1 l=82.80
xran src sn vss sky130_fd_pr__res_high_po w=1 l=82.80
xrbp src sp vss sky130_fd_pr__res_high_po w=1 l=110.79
xrbn src sn vss sky130_fd_pr__res_high_po w=1 l=110.79
xrop yp cm vss sky130_fd_pr__res_high_po w=1 l=43.99
xron yn cm vss sky130_fd_pr__res_high_po w=1 l=43.99
xrqp yp cm vss sky130_fd_pr__res_high_po w=1 l=32.70
xrqn yn cm vss sky130_fd_pr__res_high_po w=1 l=32.70
.ends fix_integ2

* integrator 3: the resistor from y2 is its input; it drives its loss resistor, 36.36 k into integrator 2 and
* the bench's loads
.subckt fix_integ3 src cm yp yn cmo cmi vbn vbp pdb rst rstb th0 th1 th2 th3 th4 th5 th6 vdd vss
xi sp sn yp yn cmo cmi vbn vbp pdb rst rstb th0 th1 th2 th3 th4 th5 th6 vdd vss tournel_integ c=12.70p rz=200
xrap src sp vss sky130_fd_pr__res_high_po w=1 l=32.70
xran src sn vss sky130_fd_pr__res_high_po w=1 l=32.70
xrlp yp sp vss sky130_fd_pr__res_high_po w=1 l=60.41
xrln yn sn vss sky130_fd_pr__res_high_po w=1 l=60.41
xrop yp cm vss sky130_fd_pr__res_high_po w=1 l=110.79
xron yn cm vss sky130_fd_pr__res_high_po w=1 l=110.79
rlp yp cm 20k
rln yn cm 20k
clp yp vss 2p
cln yn vss 2p
.ends fix_integ3

* the channel's own bias and logic, enabled at the centre code, shared by the integrators
.include supplies.spice
ven en 0 {vdd}
xbias iref en vcm vbn vbp ok vdd 0 tournel_bias
xctrl en ok trim0 trim1 trim2 pdb rst rstb th0 th1 th2 th3 th4 th5 th6 vdd 0 tournel_ctrl
