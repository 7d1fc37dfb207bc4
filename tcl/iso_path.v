// Input buffer into the isolation buffer
module iso_path (A, X);
  input A;
  output X;
  wire a_buffered;

  sky130_fd_sc_hd__buf_1 drive (.A(A), .X(a_buffered));
  sky130_fd_sc_hd__lpflow_isobufsrc_1 iso (.A(a_buffered), .SLEEP(1'b0), .X(X));
endmodule
