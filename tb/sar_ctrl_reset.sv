// Reset test of sar_ctrl: en is low from power-up, so the flops start unknown and have no reset
// edge. Every output must be known once en has been low for two clk_bit edges, and must stay known
// through enabling, conversions in every mode and en dropped mid-frame. A second controller has en
// high from power-up and never sees a reset; its unknown outputs are counted on their own.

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

    logic       q_high = 1'b0;
    logic       rst_high;
    logic       cmp_clk_high;
    logic [7:0] top_high;
    logic [7:0] up_high;
    logic [8:0] smp_high;
    logic [8:0] dn_high;
    logic [7:0] dout_high;
    logic       done_high;

    sar_ctrl dut_high (
        .clk_bit(clk_bit), .clk_samp(clk_samp), .en(1'b1), .sel(sel), .q(q_high),
        .rst(rst_high), .cmp_clk(cmp_clk_high), .top(top_high), .up(up_high), .smp(smp_high),
        .dn(dn_high), .dout(dout_high), .done(done_high));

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

    logic [15:0] lfsr_high = 16'hace1;

    always @(posedge cmp_clk_high) begin
        lfsr_high <= {lfsr_high[14:0], lfsr_high[15] ^ lfsr_high[13] ^ lfsr_high[12] ^ lfsr_high[10]};
        q_high <= lfsr_high[0];
    end

    // unknown output bits, each counted once
    logic [52:0] seen_unknown = '0;
    logic [52:0] seen_unknown_high = '0;
    logic        checking = 1'b0;

    function automatic logic [52:0] unknown_bits(input logic [52:0] outputs);
        for (int i = 0; i < 53; i++)
            unknown_bits[i] = $isunknown(outputs[i]);
    endfunction

    always #50
        if (checking) begin
            seen_unknown = seen_unknown | unknown_bits({rst, cmp_clk, top, up, smp, dn, dout, done});
            seen_unknown_high = seen_unknown_high | unknown_bits({rst_high, cmp_clk_high, top_high,
                up_high, smp_high, dn_high, dout_high, done_high});
        end

    // Two clk_bit edges count as reset: en low for dut, en high (synchroniser released) for dut_high.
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
        $display("unknown_outputs_en_high = %0d", $countones(seen_unknown_high));
        $finish;
    end

endmodule
