module pair(clk, rst_n, d, q);
  input clk;
  input rst_n;
  input d;
  output q;
  wire n1, n2, n3;
  sky130_fd_sc_hd__lpflow_isobufsrc_1 _1_ (
    .A(d),
    .SLEEP(rst_n),
    .X(n1)
  );
  sky130_fd_sc_hd__lpflow_inputiso1p_1 _2_ (
    .A(n1),
    .SLEEP(rst_n),
    .X(n2)
  );
  sky130_fd_sc_hd__lpflow_inputiso1p_1 _3_ (
    .A(n2),
    .SLEEP(rst_n),
    .X(n3)
  );
  sky130_fd_sc_hd__dfrtp_1 \q$_DFF_PN0_  (
    .CLK(clk),
    .D(n3),
    .Q(q),
    .RESET_B(rst_n)
  );
endmodule
