`timescale 1ns / 1ps

module bist_reset_tb;
    localparam int CYCLES = 700;

    logic        clk = 1'b0;
    logic        rst_n, start, ret;
    logic [15:0] q;
    logic        en, we, busy, done, pass;
    logic [3:0]  a, fail_addr, fail_bit;
    logic [15:0] d;

    march_bist dut (.*);

    always #5 clk = !clk;

    // the macro: Q stays x until the first read returns
    logic [15:0] words [16];
    always @(posedge clk)
        if (en === 1'b1 && ret === 1'b0) begin
            if (we) words[a] <= d;
            else    q <= #3.5 words[a];
        end

    logic [32:0] outputs;
    assign outputs = {en, we, a, d, busy, done, pass, fail_addr, fail_bit};

    int unsigned unknown_bits = 0;
    int unsigned checked_bits = 0;

    initial begin
        // reset with every input unknown
        rst_n = 1'b0;
        start = 1'bx;
        ret   = 1'bx;
        q     = 'x;
        repeat (4) @(posedge clk);

        // release with RET high, as at power-up; RET falls, then the march is started
        #2;
        rst_n = 1'b1;
        ret   = 1'b1;
        start = 1'b0;
        fork
            begin
                repeat (20) @(posedge clk);
                #3 ret = 1'b0;
                repeat (2) @(posedge clk);
                #1 start = 1'b1;
            end
            begin
                repeat (CYCLES) begin
                    @(negedge clk);
                    foreach (outputs[i])
                        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_bits++;
                    checked_bits += $bits(outputs);
                end
            end
        join
        $display("march done = %0d, pass = %0d", done, pass);
        $display("unknown_bits = %0d", unknown_bits);
        $display("checked_bits = %0d", checked_bits);
        $finish;
    end
endmodule
