// A feedback loop of four stages, one period: passes.
module t (a, a_n, y, y_n,
           vpc0, dis0, ev0, cx0, vpc1, dis1, ev1, cx1, vpc2, dis2, ev2, cx2, vpc3, dis3, ev3, cx3);
  input a, a_n;
  input vpc0, dis0, ev0, cx0, vpc1, dis1, ev1, cx1, vpc2, dis2, ev2, cx2, vpc3, dis3, ev3, cx3;
  output y, y_n;
  wire s0, s0_n, s1, s1_n, s2, s2_n, s3, s3_n;
  zadiab_cssal_and2_x1 u0 (.A(a), .A_N(a_n), .B(s3), .B_N(s3_n), .Y(s0), .Y_N(s0_n), .VPC(vpc0), .DISCHG(dis0), .EVAL(ev0), .CX(cx0));
  zadiab_cssal_invbuf_x1 u1 (.A(s0), .A_N(s0_n), .Y(s1), .Y_N(s1_n), .VPC(vpc1), .DISCHG(dis1), .EVAL(ev1), .CX(cx1));
  zadiab_cssal_invbuf_x1 u2 (.A(s1), .A_N(s1_n), .Y(s2), .Y_N(s2_n), .VPC(vpc2), .DISCHG(dis2), .EVAL(ev2), .CX(cx2));
  zadiab_cssal_invbuf_x1 u3 (.A(s2), .A_N(s2_n), .Y(s3), .Y_N(s3_n), .VPC(vpc3), .DISCHG(dis3), .EVAL(ev3), .CX(cx3));
  zadiab_cssal_invbuf_x1 u4 (.A(s3), .A_N(s3_n), .Y(y), .Y_N(y_n), .VPC(vpc0), .DISCHG(dis0), .EVAL(ev0), .CX(cx0));
endmodule
