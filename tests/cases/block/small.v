// Two written instances
module small (a, y2);
  input a;
  output y2;
  wire y;
  itsal_inv_1 u_inv (.A(a), .Y(y));
  itsal_mux2_sd_1 u_mux (.A0(y), .A1(a), .S(a), .Y(y2));
endmodule
