// Every written cell once, each input on a port of its own
module pin_cap (u_dlhq_1_d, u_dlhq_1_gate, u_dfrbp_1_clk, u_dfrbp_1_d, u_dfrbp_1_reset_b, u_dfrbp_2_clk, u_dfrbp_2_d, u_dfrbp_2_reset_b, u_sdfbbp_1_clk, u_sdfbbp_1_d, u_sdfbbp_1_reset_b, u_sdfbbp_1_scd, u_sdfbbp_1_sce, u_sdfbbp_1_set_b, u_dllrq_1_d, u_dllrq_1_gate_n, u_dllrq_1_reset_b, u_dfrbpq_1_clk, u_dfrbpq_1_d, u_dfrbpq_1_reset_b, u_dlhq_1_q, u_dfrbp_1_q, u_dfrbp_1_q_n, u_dfrbp_2_q, u_dfrbp_2_q_n, u_sdfbbp_1_q, u_sdfbbp_1_q_n, u_dllrq_1_q, u_dfrbpq_1_q);
  input u_dlhq_1_d, u_dlhq_1_gate, u_dfrbp_1_clk, u_dfrbp_1_d, u_dfrbp_1_reset_b, u_dfrbp_2_clk, u_dfrbp_2_d, u_dfrbp_2_reset_b, u_sdfbbp_1_clk, u_sdfbbp_1_d, u_sdfbbp_1_reset_b, u_sdfbbp_1_scd, u_sdfbbp_1_sce, u_sdfbbp_1_set_b, u_dllrq_1_d, u_dllrq_1_gate_n, u_dllrq_1_reset_b, u_dfrbpq_1_clk, u_dfrbpq_1_d, u_dfrbpq_1_reset_b;
  output u_dlhq_1_q, u_dfrbp_1_q, u_dfrbp_1_q_n, u_dfrbp_2_q, u_dfrbp_2_q_n, u_sdfbbp_1_q, u_sdfbbp_1_q_n, u_dllrq_1_q, u_dfrbpq_1_q;
  sg13g2_dlhq_1 u_dlhq_1 (.D(u_dlhq_1_d), .GATE(u_dlhq_1_gate), .Q(u_dlhq_1_q));
  sg13g2_dfrbp_1 u_dfrbp_1 (.CLK(u_dfrbp_1_clk), .D(u_dfrbp_1_d), .RESET_B(u_dfrbp_1_reset_b), .Q(u_dfrbp_1_q), .Q_N(u_dfrbp_1_q_n));
  sg13g2_dfrbp_2 u_dfrbp_2 (.CLK(u_dfrbp_2_clk), .D(u_dfrbp_2_d), .RESET_B(u_dfrbp_2_reset_b), .Q(u_dfrbp_2_q), .Q_N(u_dfrbp_2_q_n));
  sg13g2_sdfbbp_1 u_sdfbbp_1 (.CLK(u_sdfbbp_1_clk), .D(u_sdfbbp_1_d), .RESET_B(u_sdfbbp_1_reset_b), .SCD(u_sdfbbp_1_scd), .SCE(u_sdfbbp_1_sce), .SET_B(u_sdfbbp_1_set_b), .Q(u_sdfbbp_1_q), .Q_N(u_sdfbbp_1_q_n));
  sg13g2_dllrq_1 u_dllrq_1 (.D(u_dllrq_1_d), .GATE_N(u_dllrq_1_gate_n), .RESET_B(u_dllrq_1_reset_b), .Q(u_dllrq_1_q));
  sg13g2_dfrbpq_1 u_dfrbpq_1 (.CLK(u_dfrbpq_1_clk), .D(u_dfrbpq_1_d), .RESET_B(u_dfrbpq_1_reset_b), .Q(u_dfrbpq_1_q));
endmodule
