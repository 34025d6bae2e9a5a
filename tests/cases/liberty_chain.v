// A path through every combinational cell of the library, for OpenSTA (tests/test_liberty.py).
module liberty_chain (in, out, hi, lo);
  input in;
  output out, hi, lo;
  wire n1, n2, n3, n4, n5;
  es12t_inv_x1    u1 (.A(in), .Y(n1));
  es12t_inv_x2    u2 (.A(n1), .Y(n2));
  es12t_inv_x4    u3 (.A(n2), .Y(n3));
  es12t_clkbuf_x2 u4 (.A(n3), .X(n4));
  es12t_clkbuf_x4 u5 (.A(n4), .X(n5));
  es12t_clkbuf_x8 u6 (.A(n5), .X(out));
  es12t_tiehi     t1 (.HI(hi));
  es12t_tielo     t0 (.LO(lo));
endmodule
