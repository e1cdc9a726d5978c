// Block of every listed row cell
module every_cell (a0, a1, b0, b1, s, t, d0, d0_n, d1, d1_n, IREF, VREF,
                   y_sd, y_db, y_tie, y_end, y_inv, y_tg, y_scl_sd, y_scl_sd_n, y_scl_db, y_scl_db_n);
  input a0, a1, b0, b1, s, t;
  input d0, d0_n, d1, d1_n, IREF, VREF;
  output y_sd, y_db, y_tie, y_end, y_inv, y_tg;
  output y_scl_sd, y_scl_sd_n, y_scl_db, y_scl_db_n;
  wire s_n, t_n, m_sd, m_db, hi, lo, e_n, g_sd;
  wire q, q_n, VBN, VBP;

  // Select inverters and first multiplexer level
  itsal_inv_1 u_sel_inv (.A(s), .Y(s_n));
  itsal_inv_1 u_sel_inv_t (.A(t), .Y(t_n));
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

  // Bias of the source-coupled cells, carried on the rows' bias stripes
  itsal_sclbias_1 u_bias (.IREF(IREF), .VREF(VREF), .VBN(VBN), .VBP(VBP));

  // Source-coupled buffer into both source-coupled multiplexers, selected by the static s and t
  itsal_bufscl_1 u_scl_buf (.A(d0), .A_N(d0_n), .Y(q), .Y_N(q_n), .VBN(VBN), .VBP(VBP));
  itsal_mux2scl_sd_1 u_scl_sd (.A0(q), .A0_N(q_n), .A1(d1), .A1_N(d1_n), .S(s), .S_N(s_n),
                               .Y(y_scl_sd), .Y_N(y_scl_sd_n), .VBN(VBN), .VBP(VBP));
  itsal_mux2scl_db_1 u_scl_db (.A0(y_scl_sd), .A0_N(y_scl_sd_n), .A1(q), .A1_N(q_n), .S(t), .S_N(t_n),
                               .Y(y_scl_db), .Y_N(y_scl_db_n), .VBN(VBN), .VBP(VBP));
endmodule
