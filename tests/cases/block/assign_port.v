// Ports renamed by assign, as a synthesis tool writes them: the input
// pair to internal nets, internal nets to the output pair.
module assign_port (a, a_n, y, y_n, vpc0, dis0, ev0, cx0, vpc1, dis1, ev1, cx1);
  input a, a_n;
  input vpc0, dis0, ev0, cx0, vpc1, dis1, ev1, cx1;
  output y, y_n;
  wire ai, ai_n, s, s_n, yo, yo_n;
  assign ai = a;
  assign a_n = ai_n;
  assign y = yo;
  assign yo_n = y_n;
  zadiab_cssal_invbuf_x1 u0 (.A(ai), .A_N(ai_n), .Y(s), .Y_N(s_n), .VPC(vpc0), .DISCHG(dis0), .EVAL(ev0), .CX(cx0));
  zadiab_cssal_invbuf_x1 u1 (.A(s), .A_N(s_n), .Y(yo), .Y_N(yo_n), .VPC(vpc1), .DISCHG(dis1), .EVAL(ev1), .CX(cx1));
endmodule
