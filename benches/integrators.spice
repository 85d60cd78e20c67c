* each integrator in the filter's conditions: its input resistors from src, its loss resistor, the resistors it
* drives returned to cm; resistors, capacitances and phase-lead resistors as in tournel_core (pytest compares them)
.include ../spice/tournel_integ.spice

.subckt fix_integ1 src cm yp yn cmo cmi vdda rst rstb th0 th1 th2 th3 th4 th5 th6 vdd vss
xi sp sn yp yn cmo cmi vdda rst rstb th0 th1 th2 th3 th4 th5 th6 vdd vss tournel_integ c=12.70p
rsp src ip 500
rsn src in 500
xrip ip sp vss sky130_fd_pr__res_high_po w=1.41 l=56.69
xrin in sn vss sky130_fd_pr__res_high_po w=1.41 l=56.69
xrbp src sp vss sky130_fd_pr__res_high_po w=1.41 l=62.48
xrbn src sn vss sky130_fd_pr__res_high_po w=1.41 l=62.48
xrlp yp sp vss sky130_fd_pr__res_high_po w=1.41 l=85.63
xrln yn sn vss sky130_fd_pr__res_high_po w=1.41 l=85.63
xrop yp cm vss sky130_fd_pr__res_high_po w=1.41 l=117.21
xron yn cm vss sky130_fd_pr__res_high_po w=1.41 l=117.21
.ends fix_integ1

.subckt fix_integ2 src cm yp yn cmo cmi vdda rst rstb th0 th1 th2 th3 th4 th5 th6 vdd vss
xi sp sn yp yn cmo cmi vdda rst rstb th0 th1 th2 th3 th4 th5 th6 vdd vss tournel_integ c=8.73p
xrap src sp vss sky130_fd_pr__res_high_po w=1.41 l=117.21
xran src sn vss sky130_fd_pr__res_high_po w=1.41 l=117.21
xrbp src sp vss sky130_fd_pr__res_high_po w=1.41 l=156.68
xrbn src sn vss sky130_fd_pr__res_high_po w=1.41 l=156.68
xrop yp cm vss sky130_fd_pr__res_high_po w=1.41 l=62.48
xron yn cm vss sky130_fd_pr__res_high_po w=1.41 l=62.48
xrqp yp cm vss sky130_fd_pr__res_high_po w=1.41 l=46.56
xrqn yn cm vss sky130_fd_pr__res_high_po w=1.41 l=46.56
.ends fix_integ2

* integrator 3 also carries the specification's loads
.subckt fix_integ3 src cm yp yn cmo cmi vdda rst rstb th0 th1 th2 th3 th4 th5 th6 vdd vss
xi sp sn yp yn cmo cmi vdda rst rstb th0 th1 th2 th3 th4 th5 th6 vdd vss tournel_integ c=12.70p
xrap src sp vss sky130_fd_pr__res_high_po w=1.41 l=46.56
xran src sn vss sky130_fd_pr__res_high_po w=1.41 l=46.56
xrlp yp sp vss sky130_fd_pr__res_high_po w=1.41 l=85.63
xrln yn sn vss sky130_fd_pr__res_high_po w=1.41 l=85.63
xrop yp cm vss sky130_fd_pr__res_high_po w=1.41 l=156.68
xron yn cm vss sky130_fd_pr__res_high_po w=1.41 l=156.68
rlp yp cm 20k
rln yn cm 20k
clp yp vss 2p
cln yn vss 2p
.ends fix_integ3

* the channel's own bias, rail and logic, enabled at code 3
.include supplies.spice
ven en 0 {vdd}
xbias iref en vdda vcm iset ok vdd 0 tournel_bias
xrail iset pdb vdda vdd 0 tournel_rail
xctrl en ok trim0 trim1 trim2 pdb rst rstb th0 th1 th2 th3 th4 th5 th6 vdd 0 tournel_ctrl
