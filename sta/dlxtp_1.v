// Borrowing testbench for sky130_fd_sc_hd__dlxtp_1

module borrow_top (d, enable, q);
  input d;
  input enable;
  output q;

  sky130_fd_sc_hd__dlxtp_1 latch (.D(d), .GATE(enable), .Q(q));
endmodule
