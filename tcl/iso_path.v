// Input port into the isolation buffer
module iso_path (A, X);
  input A;
  output X;

  sky130_fd_sc_hd__lpflow_isobufsrc_1 iso (.A(A), .SLEEP(1'b0), .X(X));
endmodule
