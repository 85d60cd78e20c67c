tournel ctrl_load
* gate load on each output of tournel_ctrl: six capacitor banks and the rail, charge over a 1 ns swing of vdd;
* the banks' switches sit at vcm (0.654 v at tt, bias bench). the figures set the loads of flow/tournel_ctrl.sdc
vdd vdd 0 {vdd}
vvg vg 0 0.654
vrst rst 0 pwl(0 0 10n 0 11n {vdd})
vrstb rstb 0 pwl(0 {vdd} 30n {vdd} 31n 0)
vth th 0 pwl(0 0 50n 0 51n {vdd})
vpdb pdb 0 pwl(0 0 70n 0 71n {vdd})
xb1 vg vg th th th th th th th rst rstb vdd 0 tournel_capbank c=12.7p
xb2 vg vg th th th th th th th rst rstb vdd 0 tournel_capbank c=12.7p
xb3 vg vg th th th th th th th rst rstb vdd 0 tournel_capbank c=8.73p
xb4 vg vg th th th th th th th rst rstb vdd 0 tournel_capbank c=8.73p
xb5 vg vg th th th th th th th rst rstb vdd 0 tournel_capbank c=12.7p
xb6 vg vg th th th th th th th rst rstb vdd 0 tournel_capbank c=12.7p
iset vdd iset 10u
xr iset pdb vdda vdd 0 tournel_rail
.tran 0.05n 90n
.control
run
meas tran q_rst integ i(vrst) from=9n to=20n
meas tran q_rstb integ i(vrstb) from=29n to=40n
meas tran q_th integ i(vth) from=49n to=60n
meas tran q_pdb integ i(vpdb) from=69n to=80n
let vs = mean(v(vdd))
* seven th lines share one source
let c_rst_ff = abs(q_rst)/vs*1e15
let c_rstb_ff = abs(q_rstb)/vs*1e15
let c_th_ff = abs(q_th)/vs*1e15/7
let c_pdb_ff = abs(q_pdb)/vs*1e15
print c_rst_ff c_rstb_ff c_th_ff c_pdb_ff
.endc
.end
