module nand_select (a, b, c, s, e, y, z);
  input a, b, c, s, e;
  output y, z;
  wire ab, xa, xb, x, sn, m0, m1;

  sky130_fd_sc_hd__nand3_1 u_ab (.A(a), .B(b), .C(e), .Y(ab));
  sky130_fd_sc_hd__nand3_1 u_xa (.A(a), .B(ab), .C(e), .Y(xa));
  sky130_fd_sc_hd__nand3_1 u_xb (.A(b), .B(ab), .C(e), .Y(xb));
  sky130_fd_sc_hd__nand3_1 u_x (.A(xa), .B(xb), .C(e), .Y(x));
  sky130_fd_sc_hd__inv_1 u_sn (.A(s), .Y(sn));
  sky130_fd_sc_hd__nand3_1 u_m1 (.A(x), .B(s), .C(e), .Y(m1));
  sky130_fd_sc_hd__nand3_1 u_m0 (.A(c), .B(sn), .C(e), .Y(m0));
  sky130_fd_sc_hd__nand3_1 u_y (.A(m1), .B(m0), .C(e), .Y(y));
  sky130_fd_sc_hd__inv_1 u_z (.A(x), .Y(z));
endmodule
