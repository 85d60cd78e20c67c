module tournel_ctrl (en, ok, trim0, trim1, trim2, pdb, rst, rstb, th0, th1, th2, th3, th4, th5, th6);
 input en; input ok; input trim0; input trim1; input trim2;
 output pdb; output rst; output rstb;
 output th0; output th1; output th2; output th3; output th4; output th5; output th6;
 wire \n[1] ;
 // pins in another order than the kit's; a tap and a decap beside the logic
 sky130_fd_sc_hd__nand2_1 u1 (.Y(\n[1] ), .B(ok), .A(en));
 sky130_fd_sc_hd__inv_1 u2 (.Y(rstb), .A(\n[1] ));
 sky130_fd_sc_hd__buf_1 u3 (.X(rst), .A(\n[1] ));
 sky130_fd_sc_hd__buf_1 u4 (.X(pdb), .A(en));
 sky130_fd_sc_hd__a21o_1 u5 (.X(th2), .B1(trim2), .A2(trim0), .A1(trim1));
 sky130_fd_sc_hd__or3_1 u6 (.X(th0), .C(trim2), .B(trim1), .A(trim0));
 sky130_fd_sc_hd__or2_1 u7 (.X(th1), .B(trim2), .A(trim1));
 sky130_fd_sc_hd__buf_1 u8 (.X(th3), .A(trim2));
 sky130_fd_sc_hd__o21a_1 u9 (.X(th4), .B1(trim2), .A2(trim0), .A1(trim1));
 sky130_fd_sc_hd__and2_1 u10 (.X(th5), .B(trim1), .A(trim2));
 sky130_fd_sc_hd__and3_1 u11 (.X(th6), .C(trim0), .B(trim1), .A(trim2));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__decap_4 u12 ();
endmodule
