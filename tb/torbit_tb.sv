// Self-checking bench of the chip-level model with ideal core parameters. Frames run in every
// mode, with sel set in every form and changed at the edges either side of its latch edge, through
// mode changes both ways, through en dropped at several points of a frame and through en raised
// just two clk_bit rises before clk_samp in every mode, with vin at code centres so that an ideal
// core gives exactly the ideal code. The switch outputs are checked against a reference that follows
// only the pins. Each check that fails is reported and counted.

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

    // checks made in the first two frames after en rises two clk_bit rises before clk_samp
    bit first_frames = 1'b0;
    int first_frame_failures = 0;
    int first_frame_checks = 0;

    initial $timeformat(-9, 3, "", 0);

    task automatic check(input bit ok, input string what);
        checks++;
        if (first_frames)
            first_frame_checks++;
        if (!ok) begin
            failures++;
            if (first_frames)
                first_frame_failures++;
            $display("fail at %0t ns: %s", $realtime, what);
        end
    endtask

    // A fault of the bench itself ends the run, so the logic row can't pass on it.
    task automatic bench_error(input string what);
        $display("error: %s", what);
        $fatal(1);
    endtask

    // clocks: 1 MHz bit clock, clk_samp high for 1 us at the start of every frame, on falling edges
    always #500 clk_bit = ~clk_bit;

    always begin
        #1000 clk_samp = 1'b1;
        #1000 clk_samp = 1'b0;
        #(FRAME_NS - 2000);
    end

    // Mode from sel: the highest set bit wins, none set means 8 bits.
    function automatic int bits_of(input logic [8:3] s);
        for (int b = 8; b >= 3; b--)
            if (s[b])
                return b;
        return 8;
    endfunction

    // Branches 0..N-1, never fewer than 0..4
    function automatic logic [7:0] array_of(input int bits);
        return 8'hff >> (8 - (bits < 5 ? 5 : bits));
    endfunction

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

    // Reference of the pins' rules. run follows en as the spec states it (low at once, high on the
    // second clk_bit rise after en rises). sel is taken at the clk_bit rise before clk_samp rises.
    // Here k0 is the clk_bit rise while clk_samp is high, 0.5 us before the sampling instant (the
    // datasheet's k0 is the rise 0.5 us after it). A branch dropped by the frame's mode is parked
    // until k0, and every branch outside the frame's array is cut off from k0 until the next
    // clk_samp rise.
    bit         ref_run = 1'b0;
    int         release_edges = 0;
    logic [8:3] sel_seen = '0;
    int         frame_bits = 8;
    logic [7:0] ref_used = '1;
    logic [7:0] ref_conn = '1;
    logic [7:0] parked = '0;
    logic [7:0] cut = '0;
    realtime    k0_time = 0.0;

    // sticky results of the current frame, judged when it ends
    bit    cut_seen = 1'b0;
    bit    cut_bad = 1'b0;
    string cut_message;
    bit    parked_seen = 1'b0;
    bit    parked_bad = 1'b0;
    string parked_message;

    task automatic end_window();
        if (cut_seen)
            check(!cut_bad, cut_message);
        if (parked_seen)
            check(!parked_bad, parked_message);
        cut_seen = 1'b0;
        cut_bad = 1'b0;
        parked_seen = 1'b0;
        parked_bad = 1'b0;
    endtask

    always @(posedge clk_bit) begin
        if (!en)
            release_edges = 0;
        else if (release_edges < 2)
            release_edges++;
        ref_run = en && release_edges == 2;

        if (!clk_samp)
            sel_seen = sel;
        else if (ref_run) begin
            k0_time = $realtime;
            ref_conn = ref_used;
            parked = '0;
            cut = ~ref_used;
        end
    end

    always @(posedge clk_samp)
        if (ref_run) begin
            end_window();
            frame_bits = bits_of(sel_seen);
            ref_used = array_of(frame_bits);
            parked = ref_conn & ~ref_used;
            cut = ~ref_used & ~ref_conn;
            cut_message = $sformatf("%0d-bit frame: a cut-off branch's switch closed or moved", frame_bits);
            parked_message = $sformatf("%0d-bit frame: a dropped branch not parked (dn, top, rst closed)",
                frame_bits);
        end

    // Standby ends the frame; every top is connected again when run comes back.
    always @(negedge en) begin
        ref_run = 1'b0;
        release_edges = 0;
        end_window();
        ref_conn = '1;
        parked = '0;
        cut = '0;
    end

    // every switch output event, per branch, and every rise of a gnd switch
    int         toggles [0:7];
    int         dn_rises = 0;
    logic [7:0] top_last = '0;
    logic [7:0] up_last = '0;
    logic [8:0] smp_last = '0;
    logic [8:0] dn_last = '0;

    initial
        for (int k = 0; k < 8; k++)
            toggles[k] = 0;

    always @(dut.top, dut.smp, dut.up, dut.dn) begin : switch_events
        logic [7:0] moved;
        logic [8:0] rising;

        moved = (dut.top ^ top_last) | (dut.up ^ up_last) | (dut.smp[7:0] ^ smp_last[7:0])
            | (dut.dn[7:0] ^ dn_last[7:0]);
        for (int k = 0; k < 8; k++)
            if (moved[k] !== 1'b0)
                toggles[k]++;
        // Icarus miscounts $countones of an expression, so the bits are counted from a variable.
        rising = dut.dn & ~dn_last;
        dn_rises += $countones(rising);
        top_last = dut.top;
        up_last = dut.up;
        smp_last = dut.smp;
        dn_last = dut.dn;
    end

    // standby: rst closed, no sampling, no vref switch and no comparator clock while en is low
    bit    standby = 1'b0;
    bit    standby_seen = 1'b0;
    bit    standby_bad = 1'b0;
    string standby_message;

    // Switch states are sampled every 50 ns, midway between any two edges of the bench. A branch
    // that is cut off at two samples in a row must have had no event between them.
    int         toggles_before [0:7];
    logic [7:0] cut_before = '0;

    initial begin
        for (int k = 0; k < 8; k++)
            toggles_before[k] = 0;
        #25;
        forever begin
            sample_switches();
            #50;
        end
    end

    task automatic sample_switches();
        logic [7:0] closed;

        closed = dut.top | dut.up | dut.smp[7:0] | dut.dn[7:0];
        if (cut != 0) begin
            cut_seen = 1'b1;
            for (int k = 0; k < 8; k++)
                if (cut[k] && !cut_bad) begin
                    if (closed[k] !== 1'b0) begin
                        cut_bad = 1'b1;
                        cut_message = $sformatf("%s (branch %0d closed at %0t ns)", cut_message, k, $realtime);
                    end else if (cut_before[k] && toggles[k] != toggles_before[k]) begin
                        cut_bad = 1'b1;
                        cut_message = $sformatf("%s (branch %0d moved before %0t ns)", cut_message, k, $realtime);
                    end
                end
        end

        if (parked != 0) begin
            parked_seen = 1'b1;
            if (!parked_bad && ((dut.dn[7:0] & dut.top & parked) !== parked
                    || ((dut.up | dut.smp[7:0]) & parked) !== 8'h00 || dut.rst !== 1'b1)) begin
                parked_bad = 1'b1;
                parked_message = $sformatf("%s (at %0t ns)", parked_message, $realtime);
            end
        end

        if (standby && !standby_bad) begin
            standby_seen = 1'b1;
            if (dut.rst !== 1'b1 || dut.smp !== 9'h000 || dut.up !== 8'h00 || dut.cmp_clk !== 1'b0) begin
                standby_bad = 1'b1;
                standby_message = $sformatf("switches not in standby at %0t ns with en low", $realtime);
            end
        end

        for (int k = 0; k < 8; k++)
            toggles_before[k] = toggles[k];
        cut_before = cut;
    endtask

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

    // done comes at k0 + N + 1 us, 0.5 + N us after the sampling instant
    always @(posedge done)
        #1 check($abs($realtime - 1.0 - k0_time - (frame_bits + 1) * 1000.0) < 0.5,
            $sformatf("%0d-bit frame: done %0.0f ns after k0", frame_bits, $realtime - 1.0 - k0_time));

    int cmp_count = 0;

    always @(posedge dut.cmp_clk)
        cmp_count++;

    // Frames in order, as sel, code and when sel is set. Each frame's input is set at the sampling
    // instant of the frame before. sel is set there too (settled), or set there to another mode and
    // moved to its own value on the clk_bit fall one edge before its latch edge (early), or set there
    // and moved to another mode on the fall one edge after its latch edge, as clk_samp rises (late).
    localparam int SETTLED = 0;
    localparam int EARLY = 1;
    localparam int LATE = 2;

    logic [8:3] plan_sel[$];
    int         plan_code[$];
    int         plan_when[$];
    int         done_before_en;

    task automatic plan(input logic [8:3] s, input int code, input int when = SETTLED);
        plan_sel.push_back(s);
        plan_code.push_back(code);
        plan_when.push_back(when);
    endtask

    function automatic logic [8:3] one_hot(input int bits);
        return 6'b000001 << (bits - 3);
    endfunction

    // a sel value of another mode
    function automatic logic [8:3] other_mode(input logic [8:3] s);
        return bits_of(s) == 8 ? 6'b000001 : 6'b100000;
    endfunction

    logic [8:3] sel_moved;
    int         sel_move_ns;
    event       sel_move;

    always @(sel_move)
        #(sel_move_ns) sel = sel_moved;

    // Called 100 ns after the sampling instant of the frame before; clk_samp rises 8.9 us later.
    task automatic apply(input int index);
        logic [8:3] s;

        s = plan_sel[index];
        vin = centre(plan_code[index], bits_of(s));
        case (plan_when[index])
            SETTLED: sel = s;
            EARLY: begin
                sel = other_mode(s);
                sel_moved = s;
                sel_move_ns = 7_900;
                -> sel_move;
            end
            LATE: begin
                sel = s;
                sel_moved = other_mode(s);
                sel_move_ns = 8_900;
                -> sel_move;
            end
        endcase
    endtask

    // Runs the frames first_frame to last_frame of the plan, from the clk_samp edge that starts the
    // first one; the first one's input must already be applied. Applies the next frame of the plan,
    // if any, and returns on the edge that starts it.
    task automatic run_frames(input int first_frame, input int last_frame);
        int         count_at_start;
        int         cmp_at_start;
        int         bits;
        logic [7:0] expected;

        @(posedge clk_samp);
        #1;
        for (int i = first_frame; i <= last_frame; i++) begin
            bits = bits_of(plan_sel[i]);
            if (frame_bits != bits)
                bench_error($sformatf("frame %0d of the plan is in %0d-bit mode, not %0d", i, frame_bits, bits));
            expected = ideal(vin, bits);
            count_at_start = done_count;
            cmp_at_start = cmp_count;
            @(negedge clk_samp);
            #100;
            if (i + 1 < plan_sel.size())
                apply(i + 1);
            @(posedge clk_samp);
            #1;
            check(done_count == count_at_start + 1, $sformatf("%0d-bit frame of code %0d gave %0d done pulses",
                bits, plan_code[i], done_count - count_at_start));
            check(dout == expected, $sformatf("%0d-bit code %0d: dout %h, not %h",
                bits, plan_code[i], dout, expected));
            check(cmp_count - cmp_at_start == bits, $sformatf("%0d-bit frame: %0d comparator clocks",
                bits, cmp_count - cmp_at_start));
        end
    endtask

    // Drops en, checks that rst closes at once and that no bottom is grounded before the second
    // clk_bit rise, then that every bottom is. Holds en low for two frames.
    task automatic drop_en();
        int rises;

        rises = dn_rises;
        en = 1'b0;
        standby = 1'b1;
        #0.001;
        check(dut.rst === 1'b1, "rst not closed at once when en fell");
        check(dout == 8'h00, "dout not cleared when en fell");
        done_before_en = done_count;
        @(posedge clk_bit);
        #999.998;
        check(dn_rises == rises, "a bottom was grounded before rst had been closed for two clk_bit edges");
        check(dut.rst === 1'b1, "rst opened while en was low");
        #0.004;
        check(dut.dn === 9'h1ff, $sformatf("bottoms not all grounded after two clk_bit edges (dn %h)", dut.dn));
        #(2 * FRAME_NS);
        check(done_count == done_before_en, "done while en was low");
    endtask

    // Applies the next frame's input and sel 0.1 us after a sampling instant and enables then, or
    // lead_ns before the next clk_samp rise. Any lead from 1.5 to 2.5 us puts exactly two clk_bit
    // rises between en and clk_samp, the least after which the first frame must still convert in
    // its own mode.
    task automatic raise_en(input int index, input int lead_ns = 0);
        if (plan_when[index] != SETTLED)
            bench_error("the first frame after enabling must have settled sel");
        if (lead_ns != 0 && (lead_ns <= 1_500 || lead_ns > 2_500))
            bench_error($sformatf("a lead of %0d ns does not give two clk_bit rises", lead_ns));
        @(negedge clk_samp);
        #100;
        apply(index);
        if (lead_ns != 0) begin
            #(FRAME_NS - 1_000 - 100 - lead_ns);
            first_frames = 1'b1;
        end
        standby = 1'b0;
        en = 1'b1;
    endtask

    int segment_end [$];
    int late_lead [$];

    // A group of frames for raise_en with lead_ns: the frame that en cuts short, in another mode,
    // then two frames in this mode, the first at code 0, whose lower dout bits must be 0.
    task automatic plan_late_enable(input int bits, input int second_code, input int lead_ns);
        plan(other_mode(one_hot(bits)), 100);
        plan(one_hot(bits), 0);
        plan(one_hot(bits), second_code);
        segment_end.push_back(plan_sel.size() - 1);
        late_lead.push_back(lead_ns);
    endtask

    initial begin
        // every mode with one sel bit set, codes from both ends and the middle
        for (int bits = 8; bits >= 3; bits--) begin
            plan(one_hot(bits), 0);
            plan(one_hot(bits), (1 << bits) - 1);
            plan(one_hot(bits), (1 << (bits - 1)) + 1);
            plan(one_hot(bits), (1 << (bits - 1)) - 2);
        end

        // none set (8 bits) and several set (the highest wins)
        plan(6'b000000, 0);
        plan(6'b000000, 255);
        plan(6'b000011, 9);
        plan(6'b000000, 130);
        plan(6'b000111, 21);
        plan(6'b111111, 200);
        plan(6'b001101, 50);
        plan(6'b010101, 99);
        plan(6'b000011, 2);
        plan(6'b100001, 7);

        // mode changes both ways
        plan(one_hot(3), 5);
        plan(one_hot(8), 200);
        plan(one_hot(4), 3);
        plan(one_hot(7), 100);
        plan(one_hot(5), 17);
        plan(one_hot(6), 40);
        plan(one_hot(8), 13);
        plan(one_hot(3), 2);

        // sel moved one edge before and one edge after its latch edge
        plan(one_hot(5), 30, EARLY);
        plan(one_hot(8), 180, EARLY);
        plan(one_hot(3), 6, LATE);
        plan(one_hot(8), 66, LATE);
        plan(one_hot(4), 11, EARLY);
        plan(6'b000000, 240, LATE);
        plan(one_hot(7), 3, EARLY);
        plan(one_hot(6), 60, LATE);
        plan(one_hot(8), 1);
        segment_end.push_back(plan_sel.size() - 1);

        // en dropped in the middle of a conversion, while branches 5 to 7 are parked and 1 ns before
        // a clk_bit rise. Each group starts with the frame that en cuts short.
        plan(one_hot(3), 1);
        plan(one_hot(8), 77);
        plan(one_hot(5), 9);
        plan(one_hot(8), 128);
        segment_end.push_back(plan_sel.size() - 1);

        plan(one_hot(3), 4);
        plan(one_hot(6), 33);
        plan(6'b000000, 90);
        segment_end.push_back(plan_sel.size() - 1);

        plan(one_hot(7), 70);
        plan(one_hot(4), 12);
        plan(one_hot(8), 250);
        segment_end.push_back(plan_sel.size() - 1);

        // en raised two clk_bit rises before clk_samp, on a clk_bit fall in every mode and 0.1 us
        // either side of a rise in 5-bit mode
        for (int bits = 3; bits <= 8; bits++)
            plan_late_enable(bits, (1 << bits) - 2, 2_000);
        plan_late_enable(5, 19, 2_400);
        plan_late_enable(5, 31, 1_600);

        // enable between frames
        apply(0);
        #7_300 en = 1'b1;
        run_frames(0, segment_end[0]);

        @(negedge clk_samp);
        #4_300 drop_en();
        raise_en(segment_end[0] + 2);
        run_frames(segment_end[0] + 2, segment_end[1]);

        #300 drop_en();
        raise_en(segment_end[1] + 2);
        run_frames(segment_end[1] + 2, segment_end[2]);

        @(negedge clk_samp);
        #2_499 drop_en();
        raise_en(segment_end[2] + 2);
        run_frames(segment_end[2] + 2, segment_end[3]);

        for (int group = 0; group < late_lead.size(); group++) begin
            #3_000 drop_en();
            raise_en(segment_end[3 + group] + 2, late_lead[group]);
            run_frames(segment_end[3 + group] + 2, segment_end[4 + group]);
            first_frames = 1'b0;
        end

        end_window();
        if (!standby_seen)
            bench_error("standby was never sampled");
        check(!standby_bad, standby_message);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("first_frame_checks = %0d", first_frame_checks);
        $display("first_frame_failures = %0d", first_frame_failures);
        $finish;
    end

    // a stuck bench is a failure, never a pass
    initial begin
        #5_000_000;
        $display("error: the bench did not finish");
        $fatal(1);
    end

endmodule
