// Three stages on phases 0, 1, 2; b joins at the phase-1 stage.
module t (a, a_n, b, b_n, y, y_n,
           vpc0, dis0, ev0, cx0, vpc1, dis1, ev1, cx1, vpc2, dis2, ev2, cx2);
  input a, a_n;
  (* phase = 0 *) input b, b_n;
  input vpc0, dis0, ev0, cx0, vpc1, dis1, ev1, cx1, vpc2, dis2, ev2, cx2;
  output y, y_n;
  wire s1, s1_n, s2, s2_n;
  zadiab_cssal_invbuf_x1 u0 (.A(a), .A_N(a_n), .Y(s1), .Y_N(s1_n), .VPC(vpc0), .DISCHG(dis0), .EVAL(ev0), .CX(cx0));
  zadiab_cssal_and2_x1 u1 (.A(s1), .A_N(s1_n), .B(b), .B_N(b_n), .Y(s2), .Y_N(s2_n), .VPC(vpc1), .DISCHG(dis1), .EVAL(ev1), .CX(cx1));
  zadiab_cssal_invbuf_x1 u2 (.A(s2), .A_N(s2_n), .Y(y), .Y_N(y_n), .VPC(vpc2), .DISCHG(dis2), .EVAL(ev2), .CX(cx2));
endmodule
