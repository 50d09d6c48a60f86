`timescale 1ns/1ps

module swdr16x16 (
    input  logic        clk,
    input  logic        we,
    input  logic [3:0]  waddr,
    input  logic [15:0] wdata,
    input  logic        re,
    input  logic [3:0]  raddr,
    output logic [15:0] rdata,
    input  logic [2:0]  trim
);

    // PARAMETERS
    string corner;
    real vdd_v;
    real rule_mv;                 // read passes at dv >= rule_mv
    real t_clk_wl_ns;
    real t_wl_sae0_ns;
    real t_wl_sae1_ns;
    real t_wl_sae2_ns;
    real t_sae_q_ns;
    real dv0_mv;
    real dv1_mv;
    real dv2_mv;
    real e00_fj;
    real e01_fj;
    real e10_fj;
    real e11_fj;
    logic loaded = 1'b0;

    // ENERGY
    real    energy_fj = 0.0;
    integer count00 = 0;
    integer count01 = 0;
    integer count10 = 0;
    integer count11 = 0;
    integer count_unknown = 0;    // bits written over or with an unknown value, no energy added
    integer writes = 0;
    integer reads = 0;

    logic [15:0] memory [0:15];

    function automatic real t_wl_sae(input integer code);
        return t_wl_sae0_ns + t_wl_sae1_ns * code + t_wl_sae2_ns * code * code;
    endfunction

    function automatic real access(input integer code);
        return t_clk_wl_ns + t_wl_sae(code) + t_sae_q_ns;
    endfunction

    function automatic real dv(input integer code);
        return dv0_mv + dv1_mv * code + dv2_mv * code * code;
    endfunction

    // PARAMETER FILE
    task automatic read_params;
        string  path;
        string  line;
        string  key;
        string  extra;
        string  names [14];
        real    value;
        integer fd;
        integer fields;
        integer number;
        real    values [14];
        bit     found [14];
        bit     known;

        names = '{"vdd_v", "rule_mv", "t_clk_wl_ns", "t_wl_sae0_ns", "t_wl_sae1_ns", "t_wl_sae2_ns", "t_sae_q_ns",
                  "dv0_mv", "dv1_mv", "dv2_mv", "e00_fj", "e01_fj", "e10_fj", "e11_fj"};
        foreach (found[i]) found[i] = 1'b0;
        corner = "";

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "swdr16x16: no parameter file, give +params=FILE");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "swdr16x16: cannot open parameter file %s", path);

        number = 0;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0)
                continue;
            number++;
            if (line.len() > 0 && line.substr(line.len() - 1, line.len() - 1) == "\n")
                line = line.substr(0, line.len() - 2);
            key   = "";
            extra = "";
            fields = $sscanf(line, "%s %f%s", key, value, extra);
            if (fields <= 0 || key.len() == 0 || key.substr(0, 0) == "#")
                continue;

            if (key == "corner") begin
                if ($sscanf(line, "%s %s%s", key, corner, extra) != 2)
                    $fatal(1, "swdr16x16: %s line %0d: corner needs exactly one word", path, number);
                continue;
            end
            if (fields != 2)
                $fatal(1, "swdr16x16: %s line %0d: expected \"key value\" with a real value: %s", path, number, line);

            known = 0;
            foreach (names[i])
                if (key == names[i]) begin
                    if (found[i])
                        $fatal(1, "swdr16x16: %s line %0d: %s given twice", path, number, key);
                    values[i] = value;
                    found[i]  = 1'b1;
                    known     = 1;
                end
            if (!known)
                $fatal(1, "swdr16x16: %s line %0d: unknown key %s", path, number, key);
        end
        $fclose(fd);

        foreach (found[i])
            if (!found[i])
                $fatal(1, "swdr16x16: %s has no value for %s", path, names[i]);

        vdd_v            = values[0];
        rule_mv          = values[1];
        t_clk_wl_ns      = values[2];
        t_wl_sae0_ns     = values[3];
        t_wl_sae1_ns     = values[4];
        t_wl_sae2_ns     = values[5];
        t_sae_q_ns       = values[6];
        dv0_mv           = values[7];
        dv1_mv           = values[8];
        dv2_mv           = values[9];
        e00_fj           = values[10];
        e01_fj           = values[11];
        e10_fj           = values[12];
        e11_fj           = values[13];
    endtask

    initial begin
        rdata = 'x;
        foreach (memory[i]) memory[i] = 'x;
        read_params();
        loaded = 1'b1;
    end

    // WRITE AND READ
    // Inputs are captured at the clock rise. A read and a write of the same word in one cycle
    // leave that word and rdata unknown, because the macro does not arbitrate between its ports.
    logic [15:0] old_word;
    logic [15:0] read_word;
    logic        same_word;
    integer      code;

    always @(posedge clk) begin
        same_word = (we === 1'b1) && (re === 1'b1) && (waddr === raddr);

        if (we === 1'b1 && !$isunknown(waddr)) begin
            old_word = memory[waddr];
            for (int bit_index = 0; bit_index < 16; bit_index++) begin
                case ({old_word[bit_index], wdata[bit_index]})
                    2'b00:   begin count00++; energy_fj += e00_fj; end
                    2'b01:   begin count01++; energy_fj += e01_fj; end
                    2'b10:   begin count10++; energy_fj += e10_fj; end
                    2'b11:   begin count11++; energy_fj += e11_fj; end
                    default: count_unknown++;
                endcase
            end
            writes++;
            memory[waddr] = same_word ? 16'hxxxx : wdata;
        end else if (we !== 1'b0) begin
            if ($isunknown(waddr))
                foreach (memory[i]) memory[i] = 'x;
            else
                memory[waddr] = 'x;
        end

        if (re === 1'b1) begin
            reads++;
            if ($isunknown(raddr) || $isunknown(trim) || same_word) begin
                rdata <= #(access(7)) 16'hxxxx;
            end else begin
                code      = trim;
                read_word = memory[raddr];
                if (dv(code) < rule_mv)
                    read_word = ~read_word;
                rdata <= #(access(code)) read_word;
            end
        end else if (re !== 1'b0) begin
            rdata <= 16'hxxxx;
        end
    end

endmodule
