// Reset test of sar_ctrl: en is low from power-up, so the flops start unknown and have no reset
// edge. Every output must be known once en has been low for two clk_bit edges, and must stay known
// through enabling, conversions in every mode and en dropped mid-frame.

`timescale 1ns / 1ns

module sar_ctrl_reset;

    logic       clk_bit = 1'b0;
    logic       clk_samp = 1'b0;
    logic       en = 1'b0;
    logic [8:3] sel = 6'b100000;
    logic       q = 1'b0;

    logic       rst;
    logic       cmp_clk;
    logic [7:0] top;
    logic [7:0] up;
    logic [8:0] smp;
    logic [8:0] dn;
    logic [7:0] dout;
    logic       done;

    sar_ctrl dut (.*);

    // clocks: 1 MHz bit clock, clk_samp high for 1 us every 10 us, edges on clk_bit falling edges
    always #500 clk_bit = ~clk_bit;

    always begin
        #1000 clk_samp = 1'b1;
        #1000 clk_samp = 1'b0;
        #8000;
    end

    // comparator stand-in: a known pseudo-random decision on every comparator clock
    logic [15:0] lfsr = 16'hace1;

    always @(posedge cmp_clk) begin
        lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        q <= lfsr[0];
    end

    // unknown output bits, each counted once
    logic [52:0] seen_unknown = '0;
    logic        checking = 1'b0;

    function automatic logic [52:0] unknown_bits();
        logic [52:0] outputs;
        outputs = {rst, cmp_clk, top, up, smp, dn, dout, done};
        for (int i = 0; i < 53; i++)
            unknown_bits[i] = $isunknown(outputs[i]);
    endfunction

    always #50
        if (checking)
            seen_unknown = seen_unknown | unknown_bits();

    // en low for two clk_bit edges counts as reset
    initial begin
        @(posedge clk_bit);
        @(posedge clk_bit);
        #1 checking = 1'b1;
    end

    // enable, convert in every mode, drop en mid-frame, enable again
    initial begin
        #12_300 en = 1'b1;
        for (int bits = 3; bits <= 8; bits++) begin
            sel = 6'b000001 << (bits - 3);
            #30_000;
        end
        sel = 6'b000000;
        #24_000 en = 1'b0;
        #7_700 en = 1'b1;
        sel = 6'b000100;
        #40_000;

        if (!dut.run) begin
            $display("error: sar_ctrl never left reset");
            $finish;
        end
        $display("unknown_outputs = %0d", $countones(seen_unknown));
        $finish;
    end

endmodule
