* tournel_integ: one fully differential inverting integrator of Tournel (a level above the leaf cells).
*
* ip, in  summing nodes of the P and N halves (each takes its input resistors from the level above)
* op, on  outputs: op = -(1/sCR) x (current into ip) per half, so straight wires make an inverting
*         integrator and crossed wires a non-inverting one
* cmo, cmi  the amplifier's CMFB loop, brought out so that the level above joins them (and a bench can break
*         the loop there)
* c       integrating capacitance at the centre trim code (farads)
* rz      phase-lead resistor in series with each integrating capacitor (ohms): its zero at 1/(2 pi rz c)
*         cancels the excess phase of the amplifier's finite bandwidth, which otherwise raises the Q of the
*         ladder's complex poles and the passband ripple (second review of the plan, case 2). The channel
*         uses 200 ohm with 12.70 pF (291 ohm with 8.73 pF): swept at tt, 27 C, 1.8 V against the amplifier's
*         51 MHz, it gives a 0.500 dB ripple with the edge at 1.002 MHz at the centre code (design notes)
*
* The amplifier's side A is inp -> outn, so the P half (output op) sums at the amplifier's inn.
.subckt tournel_integ ip in op on cmo cmi vbn vbp pdb rst rstb th0 th1 th2 th3 th4 th5 th6 vdd vss
+ c=12.7p rz=200
* res_high_po 4 um wide: head 83 ohm plus 81.3 ohm/um of body (the kit's model at 27 C), so a few hundred
* ohms fit in a short bar
.param lz = {max((rz-83.2)/81.27-0.247, 0.5)}
xa in ip op on cmo cmi vbn vbp pdb vdd vss tournel_amp
xrzp op bp vss sky130_fd_pr__res_high_po w=4 l={lz}
xrzn on bn vss sky130_fd_pr__res_high_po w=4 l={lz}
xcp ip bp th0 th1 th2 th3 th4 th5 th6 rst rstb vdd vss tournel_capbank c={c}
xcn in bn th0 th1 th2 th3 th4 th5 th6 rst rstb vdd vss tournel_capbank c={c}
.ends tournel_integ
