tournel ctrl_truth
* the logic's cell over its 32 input vectors, one each 20 ns as a binary count, with the loads of
* flow/tournel_ctrl.sdc; benches/ctrl_truth_post.py checks each vector's outputs against the function
vdd vdd 0 {vdd}
vtrim0 trim0 0 pulse(0 {vdd} 20n 1n 1n 19n 40n)
vtrim1 trim1 0 pulse(0 {vdd} 40n 1n 1n 39n 80n)
vtrim2 trim2 0 pulse(0 {vdd} 80n 1n 1n 79n 160n)
vok ok 0 pulse(0 {vdd} 160n 1n 1n 159n 320n)
ven en 0 pulse(0 {vdd} 320n 1n 1n 319n 640n)
xc en ok trim0 trim1 trim2 pdb rst rstb th0 th1 th2 th3 th4 th5 th6 vdd 0 tournel_ctrl
crst rst 0 1p
crstb rstb 0 1p
cpdb pdb 0 50f
cth0 th0 0 200f
cth1 th1 0 200f
cth2 th2 0 200f
cth3 th3 0 200f
cth4 th4 0 200f
cth5 th5 0 200f
cth6 th6 0 200f
.save v(vdd) v(en) v(ok) v(trim0) v(trim1) v(trim2) v(pdb) v(rst) v(rstb)
+ v(th0) v(th1) v(th2) v(th3) v(th4) v(th5) v(th6)
.tran 0.1n 680n
.control
run
set filetype=binary
write ctrl_truth.raw v(vdd) v(en) v(ok) v(trim0) v(trim1) v(trim2) v(pdb) v(rst) v(rstb)
+ v(th0) v(th1) v(th2) v(th3) v(th4) v(th5) v(th6)
.endc
.end
