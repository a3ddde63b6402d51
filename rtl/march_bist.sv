// March C- self-test of the westandby_sram macro, solid and checkerboard backgrounds:
// up w0; up (r0, w1); up (r1, w0); down (r0, w1); down (r1, w0); up r0.
module march_bist #(
    // With the catcher, the synchroniser and the output register, the first edge with EN comes at
    // least WAKE_CYCLES + 4 periods after RET falls: 160 ns against t_wake (150 ns) at 100 MHz.
    parameter int WAKE_CYCLES = 12
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        ret,
    input  logic [15:0] q,
    output logic        en,
    output logic        we,
    output logic [3:0]  a,
    output logic [15:0] d,
    output logic        busy,
    output logic        done,
    output logic        pass,
    output logic [3:0]  fail_addr,
    output logic [3:0]  fail_bit
);

    // march position {background, element, address, operation within the element}
    localparam int STEP = 9;

    function automatic logic is_read(input logic [STEP-1:0] step);
        is_read = step[7:5] != 3'd0 && !step[0];
    endfunction

    function automatic logic is_down(input logic [2:0] elem);
        is_down = elem == 3'd3 || elem == 3'd4;
    endfunction

    // the data of the operation: the background, inverted for the "1" operations
    function automatic logic [15:0] data_of(input logic [STEP-1:0] step);
        logic [15:0] background;
        logic        inverted;
        background = step[8] ? (step[1] ? 16'haaaa : 16'h5555) : 16'h0000;
        case (step[7:5])
            3'd1, 3'd3: inverted = step[0];
            3'd2, 3'd4: inverted = !step[0];
            default:    inverted = 1'b0;
        endcase
        data_of = inverted ? ~background : background;
    endfunction

    function automatic logic [3:0] lowest_set(input logic [15:0] bits);
        logic [3:0] index;
        index = 4'd0;
        for (int i = 15; i >= 0; i--)
            if (bits[i]) index = i[3:0];
        lowest_set = index;
    endfunction

    // RET catcher, set at once by RET or reset and cleared by the first edge that finds RET low,
    // so that a pulse between two edges is seen; ret_s2 and ret_s3 synchronise it
    logic ret_set, ret_s1, ret_s2, ret_s3;
    assign ret_set = ret || !rst_n;
    always_ff @(posedge clk or posedge ret_set)
        if (ret_set) ret_s1 <= 1'b1;
        else         ret_s1 <= 1'b0;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {ret_s2, ret_s3} <= 2'b11;
        else        {ret_s2, ret_s3} <= {ret_s1, ret_s2};

    // The output register is stage 0; the macro samples it at the next edge (stage 1). Q of a read
    // is taken one edge later (stage 2), compared at stage 3, and the operation retires at stage 4.
    // At stages 2, 3 and 4 ret_s3 tells whether RET came in the cycle before the sampling edge,
    // in the cycle before the Q edge and in the cycle after it.
    logic            run, last_issued, failed;
    logic            bg, opi;
    logic [2:0]      elem;
    logic [3:0]      addr;
    logic [STEP-1:0] st0, st1, st2, st3, st4;
    logic [4:0]      valid;
    logic [15:0]     q2;
    logic            miss3, miss4;
    logic [3:0]      miss_bit3, miss_bit4;
    logic [1:0]      reads;
    logic [5:0]      wake;

    // the operation after {bg, elem, addr, opi}
    logic       last_op, last_addr, last_elem;
    logic [2:0] elem_next;
    logic [3:0] addr_step;
    assign last_op   = elem == 3'd0 || elem == 3'd5 || opi;
    assign last_addr = is_down(elem) ? addr == 4'd0 : addr == 4'd15;
    assign last_elem = elem == 3'd5;
    assign elem_next = last_elem ? 3'd0 : elem + 3'd1;
    assign addr_step = is_down(elem) ? addr - 4'd1 : addr + 4'd1;

    // oldest operation in flight
    logic [STEP-1:0] oldest;
    assign oldest = valid[4] ? st4 : valid[3] ? st3 : valid[2] ? st2 : valid[1] ? st1 : st0;

    // RET seen by ret_s3 may have cut any operation in flight, so the march goes back to the
    // oldest one and the pipeline is emptied. Where the macro and the catcher took RET at an edge
    // differently, the macro may have run up to two operations past that one. Running them twice
    // is harmless, except a write that changes a word before a replayed read of it, so a write
    // is issued no sooner than three cycles after a read.
    logic replay, issue, next_read;
    assign next_read = is_read({bg, elem, addr, opi});
    assign replay    = ret_s3 && valid != 5'b00000;
    assign issue     = run && !last_issued && !ret_s3 && wake == 6'd0
                       && (next_read || reads == 2'b00);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run         <= 1'b0;
            done        <= 1'b0;
            pass        <= 1'b0;
            failed      <= 1'b0;
            fail_addr   <= 4'd0;
            fail_bit    <= 4'd0;
            last_issued <= 1'b0;
            {bg, elem, addr, opi} <= '0;
            st0         <= '0;
            st1         <= '0;
            st2         <= '0;
            st3         <= '0;
            st4         <= '0;
            valid       <= 5'b00000;
            q2          <= 16'h0000;
            miss3       <= 1'b0;
            miss4       <= 1'b0;
            miss_bit3   <= 4'd0;
            miss_bit4   <= 4'd0;
            reads       <= 2'b00;
            wake        <= WAKE_CYCLES[5:0];
        end else begin
            if (ret_s3)
                wake <= WAKE_CYCLES[5:0];
            else if (wake != 6'd0)
                wake <= wake - 6'd1;

            // start and finish
            if (!run && !done && start) begin
                run         <= 1'b1;
                pass        <= 1'b0;
                failed      <= 1'b0;
                fail_addr   <= 4'd0;
                fail_bit    <= 4'd0;
                last_issued <= 1'b0;
                {bg, elem, addr, opi} <= '0;
            end else if (run && last_issued && valid == 5'b00000) begin
                run  <= 1'b0;
                done <= 1'b1;
                pass <= !failed;
            end else if (done && !start)
                done <= 1'b0;

            // issue, or go back to the oldest operation in flight
            st1   <= st0;
            st2   <= st1;
            st3   <= st2;
            st4   <= st3;
            valid <= {valid[3:0], issue};
            reads <= {reads[0], issue && next_read};
            if (replay) begin
                {bg, elem, addr, opi} <= oldest;
                last_issued <= 1'b0;
                valid       <= 5'b00000;
            end else if (issue) begin
                st0 <= {bg, elem, addr, opi};
                if (!last_op)
                    opi <= 1'b1;
                else begin
                    opi <= 1'b0;
                    if (!last_addr)
                        addr <= addr_step;
                    else begin
                        elem <= elem_next;
                        addr <= is_down(elem_next) ? 4'd15 : 4'd0;
                        if (last_elem) begin
                            bg <= 1'b1;
                            last_issued <= bg;
                        end
                    end
                end
            end

            // Q only from a read in flight, so nothing depends on Q before the first read
            if (valid[1] && is_read(st1))
                q2 <= q;

            // compare
            miss3     <= is_read(st2) && q2 != data_of(st2);
            miss_bit3 <= lowest_set(q2 ^ data_of(st2));
            miss4     <= miss3;
            miss_bit4 <= miss_bit3;

            // retire, first failure kept
            if (valid[4] && !ret_s3 && miss4 && !failed) begin
                failed    <= 1'b1;
                fail_addr <= st4[4:1];
                fail_bit  <= miss_bit4;
            end
        end
    end

    // EN falls with RET at once and stays low until the replay has emptied the pipeline; the
    // wake count then holds back the next operation.
    assign en   = valid[0] && !ret && !ret_s1 && !ret_s2 && !ret_s3;
    assign we   = !is_read(st0);
    assign a    = st0[4:1];
    assign d    = data_of(st0);
    assign busy = run;

endmodule
