// Counter testbench against a behavioural model

`timescale 1ns / 1ps

module counter_tb;
    reg        clk = 1'b0;
    reg        en = 1'b0;
    reg        se = 1'b0;
    reg        si = 1'b0;
    wire [3:0] count;
    wire       so;

    reg [3:0]  model = 4'bxxxx;
    reg [15:0] pattern = 16'b1011_0010_1110_0110;
    integer    checks = 0;
    integer    errors = 0;
    integer    cycles = 0;
    integer    step;

    counter dut (.CLK(clk), .EN(en), .SE(se), .SI(si), .COUNT(count), .SO(so));

    always #5 clk = ~clk;

    // Step the model on the rising edge, as the gated clock does
    always @(posedge clk)
        if (se)
            model <= {model[2:0], si};
        else if (en)
            model <= model + 4'd1;

    // Compare once the model holds no unknown bit
    task compare(input [8*8-1:0] phase);
        begin
            if (^model !== 1'bx) begin
                checks = checks + 1;
                if (count !== model || so !== model[3]) begin
                    errors = errors + 1;
                    $display("counter_tb: FAIL %0s in cycle %0d: COUNT %b SO %b, expected %b",
                             phase, cycles, count, so, model);
                end
            end
        end
    endtask

    // Drive the inputs after each falling edge, well away from the rising one
    task cycle(input enable, input scan, input scan_in, input [8*8-1:0] phase);
        begin
            @(negedge clk);
            compare(phase);
            cycles = cycles + 1;
            en = enable;
            se = scan;
            si = scan_in;
        end
    endtask

    initial begin
        // Shift the pattern in through SI
        for (step = 15; step >= 0; step = step - 1)
            cycle(1'b0, 1'b1, pattern[step], "shift");

        // Count with the enable high, low and high again
        for (step = 0; step < 12; step = step + 1)
            cycle(1'b1, 1'b0, 1'b0, "count");
        for (step = 0; step < 4; step = step + 1)
            cycle(1'b0, 1'b0, 1'b0, "hold");
        for (step = 0; step < 4; step = step + 1)
            cycle(1'b1, 1'b0, 1'b0, "count");

        // Shift the count out through SO
        for (step = 0; step < 5; step = step + 1)
            cycle(1'b0, 1'b1, step[0], "unload");
        cycle(1'b0, 1'b0, 1'b0, "end");

        if (errors == 0 && checks > 0)
            $display("counter_tb: PASS %0d checks", checks);
        else
            $display("counter_tb: FAIL %0d of %0d checks", errors, checks);
        $finish;
    end
endmodule
