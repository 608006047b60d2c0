// Clocks named without a number: their declarations state the phases.
module t (a, a_n, y, y_n, pa, da, ea, ca, pb, db, eb, cb);
  input a, a_n;
  (* phase = 2 *) input pa, da, ea, ca;
  (* phase = 3 *)
  input pb, db, eb, cb;
  output y, y_n;
  wire s, s_n;
  zadiab_cssal_invbuf_x1 u0 (.A(a), .A_N(a_n), .Y(s), .Y_N(s_n), .VPC(pa), .DISCHG(da), .EVAL(ea), .CX(ca));
  zadiab_cssal_invbuf_x1 u1 (.A(s), .A_N(s_n), .Y(y), .Y_N(y_n), .VPC(pb), .DISCHG(db), .EVAL(eb), .CX(cb));
endmodule
