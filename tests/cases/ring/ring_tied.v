// Ring with GATE tied high in the netlist, written by amber_gate.ring.verilog(11, gate="1'b1")
module ring (in, gate);
  input in;
  input gate;
  wire n1, n2, n3, n4, n5, n6, n7, n8, n9, n10, n11, n12;
  sky130_fd_sc_hd__dlxtp_1 stage1 (.D(in), .GATE(1'b1), .Q(n1));
  sky130_fd_sc_hd__dlxtp_1 stage2 (.D(n1), .GATE(1'b1), .Q(n2));
  sky130_fd_sc_hd__dlxtp_1 stage3 (.D(n2), .GATE(1'b1), .Q(n3));
  sky130_fd_sc_hd__dlxtp_1 stage4 (.D(n3), .GATE(1'b1), .Q(n4));
  sky130_fd_sc_hd__dlxtp_1 stage5 (.D(n4), .GATE(1'b1), .Q(n5));
  sky130_fd_sc_hd__dlxtp_1 stage6 (.D(n5), .GATE(1'b1), .Q(n6));
  sky130_fd_sc_hd__dlxtp_1 stage7 (.D(n6), .GATE(1'b1), .Q(n7));
  sky130_fd_sc_hd__dlxtp_1 stage8 (.D(n7), .GATE(1'b1), .Q(n8));
  sky130_fd_sc_hd__dlxtp_1 stage9 (.D(n8), .GATE(1'b1), .Q(n9));
  sky130_fd_sc_hd__dlxtp_1 stage10 (.D(n9), .GATE(1'b1), .Q(n10));
  sky130_fd_sc_hd__dlxtp_1 stage11 (.D(n10), .GATE(1'b1), .Q(n11));
  sky130_fd_sc_hd__inv_1 stage12 (.A(n11), .Y(n12));
  sky130_fd_sc_hd__dlxtp_1 cut (.D(n12), .GATE(1'b1), .Q());
endmodule
