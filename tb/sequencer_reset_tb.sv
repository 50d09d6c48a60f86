`timescale 1ns/1ps

module sequencer_reset_tb;

    localparam real    PERIOD     = 5.0;
    localparam integer MARCH_CYCLES = 250;  // stops inside the third code's march, 102 cycles a code
    localparam integer RUN_CYCLES   = 1200; // longer than eight failing marches
    localparam integer SHOWN      = 20;

    logic        clk;
    logic        rst_n;
    logic [15:0] rdata;
    logic        we;
    logic [3:0]  waddr;
    logic [15:0] wdata;
    logic        re;
    logic [3:0]  raddr;
    logic [2:0]  trim;
    logic        done;
    logic        flag;

    trim_sequencer sequencer (.*);  // every port by its own name

    integer unknown_outputs = 0;
    integer samples = 0;
    bit     clock_running = 1'b0;

    always begin
        wait (clock_running);
        #(PERIOD / 2) clk = ~clk;
    end

    task automatic check(input string phase);
        logic [39:0] outputs;
        samples++;
        outputs = {we, waddr, wdata, re, raddr, trim, done, flag};
        for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
            if ($isunknown(outputs[bit_index])) begin
                unknown_outputs++;
                if (unknown_outputs <= SHOWN)
                    $display("UNKNOWN at %0.3f ns (%s): we=%b waddr=%b wdata=%h re=%b raddr=%b trim=%b done=%b flag=%b",
                             $realtime, phase, we, waddr, wdata, re, raddr, trim, done, flag);
                break;
            end
    endtask

    task automatic run(input integer cycles, input string phase);
        repeat (cycles) begin
            @(posedge clk);
            #0.5 check(phase);
            @(negedge clk);
            rdata = $urandom;
            check(phase);
        end
    endtask

    // Holds reset for some rises with rdata unknown, then releases it at a fall and runs.
    task automatic release_after(input integer reset_cycles, input string reset_phase,
                                 input integer run_cycles, input string run_phase);
        repeat (reset_cycles) begin
            @(posedge clk);
            #0.5 check(reset_phase);
        end
        @(negedge clk);
        rdata = $urandom;
        rst_n = 1'b1;
        run(run_cycles, run_phase);
    endtask

    integer seed;

    initial begin
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        void'($urandom(seed));

        // RESET WITH EVERY INPUT UNKNOWN
        // No clock edge is given here: the reset is asynchronous and must clear the outputs alone.
        clk   = 1'bx;
        rst_n = 1'bx;
        rdata = 16'hxxxx;
        #1 rst_n = 1'b0;
        #1 check("reset, no clock");

        clk = 1'b0;
        clock_running = 1'b1;
        release_after(4, "reset, unknown rdata", MARCH_CYCLES, "after reset");

        // RESET IN MID-MARCH
        // Asserted off the clock edge, so the asynchronous path is what clears the outputs.
        @(posedge clk);
        #1.3 rst_n = 1'b0;
        rdata = 16'hxxxx;
        #0.2 check("mid-march reset");
        release_after(3, "mid-march reset, unknown rdata", RUN_CYCLES, "after second reset");
        if (done !== 1'b1)
            $display("note: done not raised by the end of the run");

        $display("%0d samples", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
