`timescale 1ns / 1ps

module opal_cal_reset_tb;

    // Case c takes clk from c % 4 (x, 0, 1, running), en from c / 4 % 3 and cmp from
    // c / 12 % 3 (x, 0, 1), and rst_n from c / 36 (x or 1) before reset is asserted.
    localparam integer CASES = 72;

    integer unknown [0:CASES - 1];

    function automatic logic level(input integer mode);
        case (mode)
            1:       return 1'b0;
            2:       return 1'b1;
            default: return 1'bx;
        endcase
    endfunction

    function automatic string label(input integer mode);
        case (mode)
            1:       return "0";
            2:       return "1";
            3:       return "running";
            default: return "x";
        endcase
    endfunction

    for (genvar c = 0; c < CASES; c = c + 1) begin : cases
        localparam integer CLOCK = c % 4;
        localparam integer ENABLE = c / 4 % 3;
        localparam integer COMPARE = c / 12 % 3;
        localparam integer START = c / 36;

        logic       clk;
        logic       rst_n;
        logic       en;
        logic       cmp;
        logic [3:0] code;
        logic       samp_a;
        logic       samp_b;
        logic       strobe;
        logic       done;
        logic       sense;
        logic [8:0] seen;               // bits found unknown at either check

        opal_cal dut (.*);

        if (CLOCK == 3) begin : running
            always #5 clk = ~clk;
        end

        // A running clock reads the unknown en after release, so those cases are only
        // checked while reset is held.
        initial begin
            clk = (CLOCK == 3) ? 1'b0 : level(CLOCK);
            en = level(ENABLE);
            cmp = level(COMPARE);
            rst_n = START ? 1'b1 : 1'bx;
            seen = 9'd0;

            #20 rst_n = 1'b0;
            #30 seen = seen | unknown_bits();
            #10 rst_n = 1'b1;
            #5 if (CLOCK != 3) seen = seen | unknown_bits();
            unknown[c] = $countones(seen);
            if (unknown[c] != 0)
                $display("case %0d (clk %0s, en %0s, cmp %0s, rst_n from %0s): unknown bits %b of {code, samp_a, samp_b, strobe, done, sense}",
                         c, label(CLOCK), label(ENABLE), label(COMPARE), START ? "1" : "x", seen);
        end

        // sense is a gate of the pin en, so it can only be known where en is.
        function automatic logic [8:0] unknown_bits();
            logic [8:0] outputs;
            integer     k;
            outputs = {code, samp_a, samp_b, strobe, done, sense};
            for (k = 0; k < 9; k = k + 1)
                unknown_bits[k] = (outputs[k] === 1'bx || outputs[k] === 1'bz);
            if (ENABLE == 0) unknown_bits[0] = 1'b0;
        endfunction
    end

    initial begin : total
        integer c;
        integer sum;
        #100;
        sum = 0;
        for (c = 0; c < CASES; c = c + 1) sum = sum + unknown[c];
        $display("cases = %0d", CASES);
        $display("unknown_outputs = %0d", sum);
        $finish(0);
    end

endmodule
