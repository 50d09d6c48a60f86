// Test-mode sequencer that picks the read trim code by March C- on the macro.
module trim_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] rdata,
    output logic        we,
    output logic [3:0]  waddr,
    output logic [15:0] wdata,
    output logic        re,
    output logic [3:0]  raddr,
    output logic [2:0]  trim,
    output logic        done,
    output logic        flag
);

    localparam logic [1:0] MARCH = 2'd0;
    localparam logic [1:0] DRAIN = 2'd1;
    localparam logic [1:0] DONE  = 2'd2;

    localparam logic [2:0] LAST_ELEMENT = 3'd5;
    localparam logic [2:0] LAST_CODE    = 3'd7;

    logic [1:0] state;
    logic [2:0] element;
    logic [3:0] index;            // position within the element
    logic       missed;           // a read of this code's march came back wrong

    logic       pending_valid;    // write of the previous slot, issued next cycle
    logic [3:0] pending_addr;
    logic       pending_data;

    logic       check_issued;     // read on the pins, macro captures it next
    logic       check_issued_data;
    logic       check_active;     // read in the macro, rdata captured at this edge
    logic       check_active_data;
    logic       check_captured;   // rdata in captured_rdata, compared at this edge
    logic       check_captured_data;

    logic [15:0] captured_rdata;  // rdata as it stood at the last edge

    // ELEMENT TABLE
    // Elements in order: up w0; up r0,w1; up r1,w0; down r0,w1; down r1,w0; up r0.
    logic       has_read;
    logic       read_data;
    logic       has_write;
    logic       write_data;
    logic       descending;

    always_comb begin
        has_read   = 1'b1;
        read_data  = 1'b0;
        has_write  = 1'b1;
        write_data = 1'b1;
        descending = 1'b0;
        case (element)
            3'd0: begin
                has_read   = 1'b0;
                write_data = 1'b0;
            end
            3'd1: ;
            3'd2: begin
                read_data  = 1'b1;
                write_data = 1'b0;
            end
            3'd3: descending = 1'b1;
            3'd4: begin
                read_data  = 1'b1;
                write_data = 1'b0;
                descending = 1'b1;
            end
            default: has_write = 1'b0;
        endcase
    end

    // SLOT
    // A read of the word whose write is still pending waits one cycle, so the macro never sees a read and a
    // write of the same word in one cycle. This only happens at the up-to-down and down-to-up boundaries.
    logic [3:0] slot_addr;
    logic       conflict;

    assign slot_addr = descending ? ~index : index;
    assign conflict  = has_read && pending_valid && (pending_addr == slot_addr);

    // NEXT CODE
    logic       march_passed;
    logic       drained;

    assign march_passed = !missed;
    assign drained      = !check_issued && !check_active && !check_captured;

    // READ CAPTURE
    // No logic between the rdata port and these flops: the macro's read access leaves too little of the
    // cycle for the compare.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            captured_rdata <= 16'd0;
        else
            captured_rdata <= rdata;
    end

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state               <= MARCH;
            element             <= 3'd0;
            index               <= 4'd0;
            missed              <= 1'b0;
            pending_valid       <= 1'b0;
            pending_addr        <= 4'd0;
            pending_data        <= 1'b0;
            check_issued        <= 1'b0;
            check_issued_data   <= 1'b0;
            check_active        <= 1'b0;
            check_active_data   <= 1'b0;
            check_captured      <= 1'b0;
            check_captured_data <= 1'b0;
            we                  <= 1'b0;
            waddr               <= 4'd0;
            wdata               <= 16'd0;
            re                  <= 1'b0;
            raddr               <= 4'd0;
            trim                <= 3'd0;
            done                <= 1'b0;
            flag                <= 1'b0;
        end else begin
            check_active        <= check_issued;
            check_active_data   <= check_issued_data;
            check_captured      <= check_active;
            check_captured_data <= check_active_data;
            if (check_captured && (captured_rdata != {16{check_captured_data}}))
                missed <= 1'b1;

            case (state)
                MARCH: begin
                    we    <= pending_valid;
                    waddr <= pending_addr;
                    wdata <= {16{pending_data}};
                    re    <= has_read && !conflict;
                    raddr <= slot_addr;

                    if (conflict) begin
                        pending_valid <= 1'b0;
                        check_issued  <= 1'b0;
                    end else begin
                        pending_valid     <= has_write;
                        pending_addr      <= slot_addr;
                        pending_data      <= write_data;
                        check_issued      <= has_read;
                        check_issued_data <= read_data;
                        index             <= index + 4'd1;
                        if (index == 4'd15) begin
                            if (element == LAST_ELEMENT) begin
                                element <= 3'd0;
                                state   <= DRAIN;
                            end else begin
                                element <= element + 3'd1;
                            end
                        end
                    end
                end

                DRAIN: begin
                    we            <= 1'b0;
                    re            <= 1'b0;
                    pending_valid <= 1'b0;
                    check_issued  <= 1'b0;

                    // The guard step moves one code past the first passing one. A die that ends on the top code
                    // has no trim headroom left, so flag is raised whenever the latched code is 7, whether the
                    // guard step landed there, 7 passed first or no code passed.
                    if (drained) begin
                        missed <= 1'b0;
                        if (march_passed) begin
                            state <= DONE;
                            done  <= 1'b1;
                            if (trim == LAST_CODE) begin
                                flag <= 1'b1;
                            end else begin
                                trim <= trim + 3'd1;
                                flag <= (trim == LAST_CODE - 3'd1);
                            end
                        end else if (trim == LAST_CODE) begin
                            state <= DONE;
                            done  <= 1'b1;
                            flag  <= 1'b1;
                        end else begin
                            trim  <= trim + 3'd1;
                            state <= MARCH;
                        end
                    end
                end

                default: begin
                    we <= 1'b0;
                    re <= 1'b0;
                end
            endcase
        end
    end

endmodule
