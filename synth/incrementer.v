// 4-bit incrementer

module incrementer (
    input  wire [3:0] A,
    output wire [3:0] Y,
    output wire       CARRY
);
    assign {CARRY, Y} = A + 5'd1;
endmodule
