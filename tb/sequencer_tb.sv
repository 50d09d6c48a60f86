`timescale 1ns/1ps

module sequencer_tb;

    localparam real    PERIOD         = 5.0;
    localparam integer TIMEOUT_CYCLES = 4000;
    localparam integer HOLD_CYCLES    = 50;
    localparam integer OPS_PER_CODE   = 80;   // March C- on 16 words: 5 reads and 5 writes per word
    localparam integer SHOWN          = 20;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        we;
    logic [3:0]  waddr;
    logic [15:0] wdata;
    logic        re;
    logic [3:0]  raddr;
    logic [15:0] rdata;
    logic [2:0]  trim;
    logic        done;
    logic        flag;

    trim_sequencer sequencer (
        .clk   (clk),
        .rst_n (rst_n),
        .rdata (rdata),
        .we    (we),
        .waddr (waddr),
        .wdata (wdata),
        .re    (re),
        .raddr (raddr),
        .trim  (trim),
        .done  (done),
        .flag  (flag)
    );

    swdr16x16 model (
        .clk   (clk),
        .we    (we),
        .waddr (waddr),
        .wdata (wdata),
        .re    (re),
        .raddr (raddr),
        .rdata (rdata),
        .trim  (trim)
    );

    always #(PERIOD / 2) clk = ~clk;

    integer failures = 0;
    integer writes = 0;
    integer reads = 0;
    bit     checking = 1'b0;
    bit     read_seen = 1'b0;
    bit     slow_code [8];

    task automatic fail(input string message);
        failures++;
        if (failures <= SHOWN)
            $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    // EVERY CYCLE
    // The pins are checked at the rise, where the model captures them. rdata must be known there once
    // a read has been captured, because that rise is where the sequencer samples it.
    // Icarus 13 can misjudge $isunknown of a concatenation, so the pins are gathered into one variable first.
    logic [39:0] outputs;

    always @(posedge clk) begin
        outputs = {we, waddr, wdata, re, raddr, trim, done, flag};
        if (checking) begin
            if ($isunknown(outputs))
                fail($sformatf("unknown sequencer output: we=%b waddr=%b wdata=%h re=%b raddr=%b trim=%b done=%b flag=%b",
                               we, waddr, wdata, re, raddr, trim, done, flag));
            if (read_seen && $isunknown(rdata))
                fail($sformatf("unknown rdata %h", rdata));
            if (we === 1'b1 && re === 1'b1 && waddr === raddr)
                fail($sformatf("read and write of word %0d in one cycle", waddr));

            if (we === 1'b1)
                writes++;
            if (re === 1'b1) begin
                reads++;
                read_seen = 1'b1;
                if (!$isunknown(trim) && model.access(trim) >= PERIOD && !slow_code[trim]) begin
                    slow_code[trim] = 1'b1;
                    fail($sformatf("model access %0.3f ns at code %0d does not fit the %0.1f ns cycle",
                                   model.access(trim), trim, PERIOD));
                end
            end
        end
    end

    // EXPECTED PICK
    integer first_pass;
    integer expected_code;
    bit     expected_flag;
    integer codes_run;

    task automatic expect_pick;
        first_pass = -1;
        for (int code = 7; code >= 0; code--)
            if (model.dv(code) >= model.rule_mv)
                first_pass = code;
        if (first_pass < 0 || first_pass + 1 > 7) begin
            expected_code = 7;
            expected_flag = 1'b1;
        end else begin
            expected_code = first_pass + 1;
            expected_flag = 1'b0;
        end
        codes_run = (first_pass < 0) ? 8 : first_pass + 1;
        for (int code = 0; code < 8; code++)
            $display("code %0d: dv %0.2f mV, access %0.3f ns", code, model.dv(code), model.access(code));
        $display("rule %0.2f mV, first passing code %0d", model.rule_mv, first_pass);
    endtask

    // RUN
    string  name;
    integer cycles;
    logic [2:0] picked;
    logic       picked_flag;

    initial begin
        if (!$value$plusargs("name=%s", name))
            name = "table";
        rst_n = 1'bx;
        wait (model.loaded === 1'b1);
        expect_pick();

        #1 rst_n = 1'b0;
        #0.1 checking = 1'b1;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        cycles = 0;
        while (done !== 1'b1 && cycles < TIMEOUT_CYCLES) begin
            @(negedge clk);
            cycles++;
        end
        if (done !== 1'b1)
            fail($sformatf("done not raised within %0d cycles", TIMEOUT_CYCLES));
        picked      = trim;
        picked_flag = flag;
        $display("done after %0d cycles: trim %0d, flag %0d", cycles, trim, flag);

        if (trim !== expected_code[2:0])
            fail($sformatf("trim %0d, expected %0d", trim, expected_code));
        if (flag !== expected_flag)
            fail($sformatf("flag %b, expected %0d", flag, expected_flag));

        // HOLD AFTER DONE
        repeat (HOLD_CYCLES) begin
            @(negedge clk);
            if (done !== 1'b1 || trim !== picked || flag !== picked_flag)
                fail($sformatf("after done: done=%b trim=%b flag=%b", done, trim, flag));
            if (we !== 1'b0 || re !== 1'b0)
                fail($sformatf("macro access after done: we=%b re=%b", we, re));
        end

        // MARCH LENGTH
        if (writes !== OPS_PER_CODE * codes_run)
            fail($sformatf("%0d writes over %0d codes, expected %0d", writes, codes_run, OPS_PER_CODE * codes_run));
        if (reads !== OPS_PER_CODE * codes_run)
            fail($sformatf("%0d reads over %0d codes, expected %0d", reads, codes_run, OPS_PER_CODE * codes_run));

        if ($isunknown(picked))
            $display("code_%s = -1", name);
        else
            $display("code_%s = %0d", name, picked);
        $display("flag_%s = %0d", name, flag === 1'b1);
        $display("expected_code_%s = %0d", name, expected_code);
        $display("expected_flag_%s = %0d", name, expected_flag);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
