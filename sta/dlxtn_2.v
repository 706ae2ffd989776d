// Borrowing testbench for sky130_fd_sc_hd__dlxtn_2

module borrow_top (d, enable, q);
  input d;
  input enable;
  output q;

  sky130_fd_sc_hd__dlxtn_2 latch (.D(d), .GATE_N(enable), .Q(q));
endmodule
