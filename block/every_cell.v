// Block of every listed row cell
module every_cell (a0, a1, b0, b1, s, t, y_sd, y_db, y_tie, y_end, y_inv, y_tg);
  input a0, a1, b0, b1, s, t;
  output y_sd, y_db, y_tie, y_end, y_inv, y_tg;
  wire s_n, m_sd, m_db, hi, lo, e_n, g_sd;

  // Select inverter and first multiplexer level
  itsal_inv_1 u_sel_inv (.A(s), .Y(s_n));
  itsal_mux2_sd_1 u_mux_sd0 (.A0(a0), .A1(a1), .S(s), .Y(m_sd));
  itsal_mux2_db_1 u_mux_db0 (.A0(b0), .A1(b1), .S(s_n), .Y(m_db));

  // Second level, crossed
  itsal_mux2_sd_1 u_mux_sd1 (.A0(m_sd), .A1(m_db), .S(t), .Y(y_sd));
  itsal_mux2_db_1 u_mux_db1 (.A0(m_db), .A1(m_sd), .S(t), .Y(y_db));

  // Transmission-gate pair in series
  itsal_mux2tg_sd_1 u_tg_sd (.A0(m_sd), .A1(b1), .S(s_n), .Y(g_sd));
  itsal_mux2tg_db_1 u_tg_db (.A0(g_sd), .A1(m_db), .S(t), .Y(y_tg));

  // Constant inputs from the tie cell
  itsal_tie_1 u_tie (.HI(hi), .LO(lo));
  itsal_mux2_db_1 u_mux_tie (.A0(lo), .A1(hi), .S(t), .Y(y_tie));

  // Shared-edge cells placed at row ends by the floorplan
  itsal_mux2_sd_1 u_end_mux (.A0(a1), .A1(b0), .S(t), .Y(e_n));
  itsal_inv_1 u_end_inv (.A(e_n), .Y(y_end));
  itsal_inv_1 u_out_inv (.A(y_sd), .Y(y_inv));
endmodule
