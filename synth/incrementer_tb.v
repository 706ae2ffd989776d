// Incrementer testbench over every input

`timescale 1ns / 1ps

module incrementer_tb;
    reg  [3:0] a;
    wire [3:0] y;
    wire       carry;
    integer    value;
    integer    errors = 0;

    incrementer dut (.A(a), .Y(y), .CARRY(carry));

    initial begin
        for (value = 0; value < 16; value = value + 1) begin
            a = value;
            #5;
            if ({carry, y} !== value + 1) begin
                errors = errors + 1;
                $display("incrementer_tb: FAIL A %b gives %b %b, expected %b", a, carry, y,
                         value + 1);
            end
        end
        if (errors == 0)
            $display("incrementer_tb: PASS 16 checks");
        else
            $display("incrementer_tb: FAIL %0d of 16 checks", errors);
        $finish;
    end
endmodule
