// Ten stages in a chain, phases 0..3 in turn, and two taps that drive
// output ports: t2 reads u2 (phase 2), t5 reads u5 (phase 1).
module many (a, a_n, b, b_n, y, y_n, z2, z2_n, z5, z5_n,
             vpc0, dis0, ev0, cx0, vpc1, dis1, ev1, cx1, vpc2, dis2, ev2, cx2, vpc3, dis3, ev3, cx3);
  input a, a_n;
  (* phase = 2 *) input b, b_n;
  input vpc0, dis0, ev0, cx0, vpc1, dis1, ev1, cx1, vpc2, dis2, ev2, cx2, vpc3, dis3, ev3, cx3;
  output y, y_n, z2, z2_n, z5, z5_n;
  wire s0, s0_n, s1, s1_n, s2, s2_n, s3, s3_n, s4, s4_n, s5, s5_n, s6, s6_n, s7, s7_n, s8, s8_n;
  zadiab_cssal_invbuf_x1 u0 (.A(a), .A_N(a_n), .Y(s0), .Y_N(s0_n), .VPC(vpc0), .DISCHG(dis0), .EVAL(ev0), .CX(cx0));
  zadiab_cssal_invbuf_x1 u1 (.A(s0), .A_N(s0_n), .Y(s1), .Y_N(s1_n), .VPC(vpc1), .DISCHG(dis1), .EVAL(ev1), .CX(cx1));
  zadiab_cssal_invbuf_x1 u2 (.A(s1), .A_N(s1_n), .Y(s2), .Y_N(s2_n), .VPC(vpc2), .DISCHG(dis2), .EVAL(ev2), .CX(cx2));
  zadiab_cssal_and2_x1 u3 (.A(s2), .A_N(s2_n), .B(b), .B_N(b_n), .Y(s3), .Y_N(s3_n), .VPC(vpc3), .DISCHG(dis3), .EVAL(ev3), .CX(cx3));
  zadiab_cssal_invbuf_x1 t2 (.A(s2), .A_N(s2_n), .Y(z2), .Y_N(z2_n), .VPC(vpc3), .DISCHG(dis3), .EVAL(ev3), .CX(cx3));
  zadiab_cssal_invbuf_x1 u4 (.A(s3), .A_N(s3_n), .Y(s4), .Y_N(s4_n), .VPC(vpc0), .DISCHG(dis0), .EVAL(ev0), .CX(cx0));
  zadiab_cssal_invbuf_x1 u5 (.A(s4), .A_N(s4_n), .Y(s5), .Y_N(s5_n), .VPC(vpc1), .DISCHG(dis1), .EVAL(ev1), .CX(cx1));
  zadiab_cssal_invbuf_x1 t5 (.A(s5), .A_N(s5_n), .Y(z5), .Y_N(z5_n), .VPC(vpc2), .DISCHG(dis2), .EVAL(ev2), .CX(cx2));
  zadiab_cssal_invbuf_x1 u6 (.A(s5), .A_N(s5_n), .Y(s6), .Y_N(s6_n), .VPC(vpc2), .DISCHG(dis2), .EVAL(ev2), .CX(cx2));
  zadiab_cssal_invbuf_x1 u7 (.A(s6), .A_N(s6_n), .Y(s7), .Y_N(s7_n), .VPC(vpc3), .DISCHG(dis3), .EVAL(ev3), .CX(cx3));
  zadiab_cssal_invbuf_x1 u8 (.A(s7), .A_N(s7_n), .Y(s8), .Y_N(s8_n), .VPC(vpc0), .DISCHG(dis0), .EVAL(ev0), .CX(cx0));
  zadiab_cssal_invbuf_x1 u9 (.A(s8), .A_N(s8_n), .Y(y), .Y_N(y_n), .VPC(vpc1), .DISCHG(dis1), .EVAL(ev1), .CX(cx1));
endmodule
