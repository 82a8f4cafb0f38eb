// Self-checking bench of the chip-level model with ideal core parameters. Frames run in every
// mode, through mode changes both ways and through en dropped mid-frame, with vin at code centres
// so that an ideal core gives exactly the ideal code. Each check that fails is reported and counted.

`timescale 1ns / 1ps

module torbit_tb;

    localparam real VREF = 0.9;
    localparam int  FRAME_NS = 10_000;

    real        vin = 0.0;
    logic       clk_bit = 1'b0;
    logic       clk_samp = 1'b0;
    logic       en = 1'b0;
    logic [8:3] sel = 6'b100000;
    logic [7:0] dout;
    logic       done;

    torbit dut (
        .vin(vin), .vref(VREF), .vcm(0.9), .vdda(1.8), .vddd(1.8), .vss(0.0),
        .clk_bit(clk_bit), .clk_samp(clk_samp), .en(en), .sel(sel), .dout(dout), .done(done));

    int failures = 0;
    int checks = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("fail at %0t ns: %s", $time, what);
        end
    endtask

    // clocks: 1 MHz bit clock, clk_samp high for 1 us at the start of every frame, on falling edges
    always #500 clk_bit = ~clk_bit;

    always begin
        #1000 clk_samp = 1'b1;
        #1000 clk_samp = 1'b0;
        #(FRAME_NS - 2000);
    end

    function automatic logic [7:0] ideal(input real v, input int bits);
        int code;
        code = $rtoi(v * (1 << bits) / VREF);
        if (code > (1 << bits) - 1)
            code = (1 << bits) - 1;
        return code << (8 - bits);
    endfunction

    function automatic real centre(input int code, input int bits);
        return (code + 0.5) * VREF / (1 << bits);
    endfunction

    // done: one clk_bit cycle long, and dout moves only with it
    int   done_count = 0;
    logic [7:0] held = '0;

    always @(posedge done) begin
        done_count++;
        held = dout;
        #1;
        check(dout == held, "dout moved after done rose");
        @(negedge done);
    end

    always @(dout)
        #1 if (!done && en && dut.control.run)
            check(1'b0, $sformatf("dout changed to %h while done was low", dout));

    realtime done_rose = 0.0;

    // A pulse cut short by en falling is not counted.
    always @(posedge done)
        if (done === 1'b1)
            done_rose = $realtime;

    always @(negedge done)
        if (done_rose > 0.0) begin
            if (en)
                check($realtime - done_rose > 999.0 && $realtime - done_rose < 1001.0,
                    "done not one clk_bit cycle long");
            done_rose = 0.0;
        end

    // Frames in order, as bits and code. Each frame's mode and input are set at the sampling
    // instant of the frame before, so sel is latched before clk_samp rises and vin is held
    // through the whole tracking phase.
    int plan_bits[$];
    int plan_code[$];
    int done_before_en;

    task automatic plan(input int bits, input int code);
        plan_bits.push_back(bits);
        plan_code.push_back(code);
    endtask

    task automatic apply(input int index);
        sel = 6'b000001 << (plan_bits[index] - 3);
        vin = centre(plan_code[index], plan_bits[index]);
    endtask

    // Runs the frames first_frame to last_frame of the plan, from the clk_samp edge that starts the first one;
    // the first one's input must already be applied. Returns on the edge after the last frame.
    task automatic run_frames(input int first_frame, input int last_frame);
        int         count_at_start;
        int         bits;
        logic [7:0] expected;

        @(posedge clk_samp);
        for (int i = first_frame; i <= last_frame; i++) begin
            bits = plan_bits[i];
            expected = ideal(vin, bits);
            count_at_start = done_count;
            @(negedge clk_samp);
            #100;
            if (i < last_frame)
                apply(i + 1);
            @(posedge clk_samp);
            check(done_count == count_at_start + 1, $sformatf("%0d-bit frame of code %0d gave %0d done pulses",
                bits, plan_code[i], done_count - count_at_start));
            check(dout == expected, $sformatf("%0d-bit code %0d: dout %h, not %h",
                bits, plan_code[i], dout, expected));
        end
    endtask

    initial begin
        // every mode, codes from both ends and the middle
        for (int bits = 8; bits >= 3; bits--) begin
            plan(bits, 0);
            plan(bits, (1 << bits) - 1);
            plan(bits, (1 << (bits - 1)) + 1);
            plan(bits, (1 << (bits - 1)) - 2);
        end

        // mode changes both ways
        plan(3, 5);
        plan(8, 200);
        plan(4, 3);
        plan(7, 100);
        plan(5, 17);
        plan(6, 40);
        plan(8, 13);
        plan(3, 2);

        // after en comes back
        plan(8, 77);
        plan(5, 9);

        // enable between frames, count_at_start the first sampling phase
        apply(0);
        #7_300 en = 1'b1;
        run_frames(0, plan_bits.size() - 3);

        // en dropped in the middle of a conversion: no done while low, dout cleared at once
        @(negedge clk_samp);
        #4_300 en = 1'b0;
        #1 check(dout == 8'h00, "dout not cleared when en fell");
        done_before_en = done_count;
        #(2 * FRAME_NS);
        check(done_count == done_before_en, "done while en was low");
        apply(plan_bits.size() - 2);
        en = 1'b1;
        run_frames(plan_bits.size() - 2, plan_bits.size() - 1);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // a stuck bench is a failure, never a pass
    initial begin
        #5_000_000;
        $display("error: the bench did not finish");
        $fatal(1);
    end

endmodule
