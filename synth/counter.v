// Gated, scanned 4-bit counter

module counter (
    input  wire       CLK,
    input  wire       EN,
    input  wire       SE,
    input  wire       SI,
    output wire [3:0] COUNT,
    output wire       SO
);
    wire       gclk;
    wire [3:0] next = COUNT + 4'd1;

    // Gate the clock with the count enable, or the scan enable when shifting
    sky130_fd_sc_hd__sdlclkp_4 clock_gate (.CLK(CLK), .GATE(EN), .SCE(SE), .GCLK(gclk));

    // Chain the scan flops from SI through bit 0 to bit 3
    sky130_fd_sc_hd__sedfxtp_1 bit0 (.CLK(gclk), .D(next[0]), .DE(1'b1), .SCD(SI),
                                     .SCE(SE), .Q(COUNT[0]));
    sky130_fd_sc_hd__sedfxtp_1 bit1 (.CLK(gclk), .D(next[1]), .DE(1'b1), .SCD(COUNT[0]),
                                     .SCE(SE), .Q(COUNT[1]));
    sky130_fd_sc_hd__sedfxtp_1 bit2 (.CLK(gclk), .D(next[2]), .DE(1'b1), .SCD(COUNT[1]),
                                     .SCE(SE), .Q(COUNT[2]));
    sky130_fd_sc_hd__sedfxtp_1 bit3 (.CLK(gclk), .D(next[3]), .DE(1'b1), .SCD(COUNT[2]),
                                     .SCE(SE), .Q(COUNT[3]));

    assign SO = COUNT[3];
endmodule
