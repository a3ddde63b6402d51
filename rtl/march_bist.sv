// March C- self-test of the westandby_sram macro, solid and checkerboard backgrounds:
// up w0; up (r0, w1); up (r1, w0); down (r0, w1); down (r1, w0); up r0.
module march_bist #(
    // With the synchroniser and the output register, the first edge with EN comes WAKE_CYCLES + 3
    // periods after RET falls: 150 ns (t_wake) at 100 MHz, more at 25 MHz.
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

    // ret synchroniser, held in retention through reset
    logic ret_s1, ret_s2, ret_s3;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {ret_s1, ret_s2, ret_s3} <= 3'b111;
        else        {ret_s1, ret_s2, ret_s3} <= {ret, ret_s1, ret_s2};

    // The output register is stage 0; the macro samples it at the next edge (stage 1). Q of a read
    // is taken one edge later (stage 2) and judged at stage 3, where ret_s3 and ret_s2 hold RET at
    // the edges that sampled the operation and its Q.
    logic            run, last_issued, failed;
    logic            bg, opi;
    logic [2:0]      elem;
    logic [3:0]      addr;
    logic [STEP-1:0] st0, st1, st2, st3;
    logic [3:0]      valid;
    logic [15:0]     q2, q3;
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

    // An operation is lost when RET was high at the edge that sampled it, and a read also when
    // RET was high at the edge that took its Q (isolation forces Q to 0). RET must stay high for at
    // least three cycles, so every later operation was lost too: go back to this one.
    logic complete, replay, issue;
    assign complete = !ret_s3 && (!is_read(st3) || !ret_s2);
    assign replay   = valid[3] && !complete;
    assign issue    = run && !last_issued && !replay && !ret_s2 && wake == 6'd0;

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
            valid       <= 4'b0000;
            q2          <= 16'h0000;
            q3          <= 16'h0000;
            wake        <= WAKE_CYCLES[5:0];
        end else begin
            if (ret_s2)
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
            end else if (run && last_issued && valid == 4'b0000) begin
                run  <= 1'b0;
                done <= 1'b1;
                pass <= !failed;
            end else if (done && !start)
                done <= 1'b0;

            // issue, or go back to a lost operation
            st1   <= st0;
            st2   <= st1;
            st3   <= st2;
            valid <= {valid[2:0], issue};
            if (replay) begin
                {bg, elem, addr, opi} <= st3;
                last_issued <= 1'b0;
                valid       <= 4'b0000;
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
            q3 <= q2;

            // compare, first failure kept
            if (valid[3] && complete && is_read(st3) && q3 != data_of(st3) && !failed) begin
                failed    <= 1'b1;
                fail_addr <= st3[4:1];
                fail_bit  <= lowest_set(q3 ^ data_of(st3));
            end
        end
    end

    // The macro drops an access whose edge sees RET; EN follows RET at once so that it is never
    // high in retention, and the lost operation is replayed.
    assign en   = valid[0] && !ret;
    assign we   = !is_read(st0);
    assign a    = st0[4:1];
    assign d    = data_of(st0);
    assign busy = run;

endmodule
