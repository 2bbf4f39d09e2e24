// Chain-check case: mini.v with r1 and r2 stitched Q -> SI (the SO of r1 feeds
// logic instead): the scan-chain check must fail on it.
module mini_badchain (clk, se, si, a, so, y);
  input clk, se, si, a;
  output so, y;
  wire q0, q1, q2, q3, n0, n1, n2, n3, s1, s2, s3;
  sky130_fd_sc_hd__xor2_1  u0 (.A(a), .B(q3), .X(n0));
  sky130_fd_sc_hd__inv_1   u1 (.A(q0), .Y(n1));
  sky130_fd_sc_hd__nand2_1 u2 (.A(q1), .B(a), .Y(n2));
  sky130_fd_sc_hd__xor2_1  u3 (.A(q2), .B(s2), .X(n3));
  sky130_fd_sc_hd__nand2_1 u4 (.A(q3), .B(q0), .Y(y));
  og_sdfso_4 r0 (.CLK(clk), .D(n0), .SE(se), .SI(si), .Q(q0), .SO(s1));
  og_sdfso_4 r1 (.CLK(clk), .D(n1), .SE(se), .SI(s1), .Q(q1), .SO(s2));
  og_sdfso_4 r2 (.CLK(clk), .D(n2), .SE(se), .SI(q1), .Q(q2), .SO(s3));
  og_sdfso_4 r3 (.CLK(clk), .D(n3), .SE(se), .SI(s3), .Q(q3), .SO(so));
endmodule
