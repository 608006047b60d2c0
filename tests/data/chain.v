module chain (a, a_n, y, y_n, vpc0, dis0, ev0, cx0, vpc1, dis1, ev1, cx1);
  input a, a_n, vpc0, dis0, ev0, cx0, vpc1, dis1, ev1, cx1;
  output y, y_n;
  wire s1, s1_n, s2, s2_n, s3, s3_n;
  zadiab_cssal_invbuf_x1 u0 (.A(a), .A_N(a_n), .Y(s1), .Y_N(s1_n), .VPC(vpc0), .DISCHG(dis0), .EVAL(ev0), .CX(cx0));
  zadiab_cssal_and2_x1 u1 (.A(s1), .A_N(s1_n), .B(a), .B_N(a_n), .Y(s2), .Y_N(s2_n), .VPC(vpc1), .DISCHG(dis1), .EVAL(ev1), .CX(cx1));
  zadiab_cssal_xor2_x1 u2 (.A(s2), .A_N(s2_n), .B(s1), .B_N(s1_n), .Y(s3), .Y_N(s3_n), .VPC(vpc0), .DISCHG(dis0), .EVAL(ev0), .CX(cx0));
  zadiab_cssal_invbuf_x2 u3 (.A(s3), .A_N(s3_n), .Y(y), .Y_N(y_n), .VPC(vpc1), .DISCHG(dis1), .EVAL(ev1), .CX(cx1));
endmodule
