// The SAR controller runs one conversion for every clk_samp pulse. The branches of the selected
// array track the input while clk_samp is high, and each following clk_bit edge tries one
// branch, MSB first, and reads the comparator's decision on the one before. Modes below 5 bits
// convert on the 5-bit array and try only its upper branches, so the lower ones stay with the
// termination. The code goes out MSB-aligned on dout with a one-cycle done strobe. A dropped
// branch is parked in its first tracking phase until the clk_bit rise inside it, and from that
// rise on has every switch of both plates open.
// Dropping en closes the top-plate reset at once and grounds the bottoms two clk_bit edges later.

// Icarus under d_cosim takes its time step from this unit.
`timescale 1ns / 1ns

module sar_ctrl (
    input  logic       clk_bit,
    input  logic       clk_samp,
    input  logic       en,
    input  logic [8:3] sel,
    input  logic       q,
    output logic       rst,
    output logic       cmp_clk,
    output logic [7:0] top,
    output logic [7:0] up,
    output logic [8:0] smp,
    output logic [8:0] dn,
    output logic [7:0] dout,
    output logic       done);

    logic [1:0] en_sync;
    logic       run;
    logic [1:0] idle_count;
    logic       idle_settled;

    logic [7:0] used;
    logic [7:0] tried;
    logic [7:0] conn;
    logic       armed;
    logic       busy;
    logic [7:0] trial;
    logic [7:0] code;
    logic [7:0] up_reg;
    logic [8:0] dn_reg;

    logic [7:0] kept;
    logic [7:0] next_trial;
    logic [7:0] final_code;
    logic       last_read;
    logic       mode_open;

    // Branches tried in each mode; highest set sel bit wins, none set means 8 bits
    function automatic logic [7:0] trial_mask(input logic [8:3] s);
        casez (s)
            6'b1?????: trial_mask = 8'hff;
            6'b01????: trial_mask = 8'h7f;
            6'b001???: trial_mask = 8'h3f;
            6'b0001??: trial_mask = 8'h1f;
            6'b00001?: trial_mask = 8'h1e;
            6'b000001: trial_mask = 8'h1c;
            default:   trial_mask = 8'hff;
        endcase
    endfunction

    // The array never shrinks below the 5-bit one: a fixed charge on the top (comparator
    // kick, reset feedthrough) would otherwise land on as few as 8 units in 3-bit mode.
    function automatic logic [7:0] array_mask(input logic [7:0] t);
        array_mask = t | 8'h1f;
    endfunction

    // Branch k's bit goes to dout[k + 8 - max(N, 5)]
    function automatic logic [7:0] msb_align(input logic [7:0] c, input logic [7:0] mask);
        case (mask)
            8'h1f:   msb_align = {c[4:0], 3'b0};
            8'h3f:   msb_align = {c[5:0], 2'b0};
            8'h7f:   msb_align = {c[6:0], 1'b0};
            default: msb_align = c;
        endcase
    endfunction

    // Reset synchroniser
    always_ff @(posedge clk_bit or negedge en)
        if (!en) en_sync <= 2'b00;
        else     en_sync <= {en_sync[0], 1'b1};

    assign run = en_sync[1];

    // The bottoms may only be grounded once rst has been closed for two clk_bit edges, so this
    // count is cleared by run and not by en, which is low the whole time it counts.
    always_ff @(posedge clk_bit or posedge run)
        if (run) idle_count <= 2'b00;
        else     idle_count <= {idle_count[0], 1'b1};

    assign idle_settled = idle_count[1];

    // Trial step. A high q (input below the trial level) returns the branch just tried to gnd.
    assign kept       = q ? 8'h00 : trial;
    assign next_trial = (trial >> 1) & tried;
    assign final_code = code | kept;
    assign last_read  = busy & ~|next_trial;
    assign mode_open  = !clk_samp && !armed && (!busy || last_read);

    // Mode masks. While run is low they follow sel on every edge, because the edge on which run
    // rises may be the last one before clk_samp, which leaves mode_open no edge to load them.
    always_ff @(posedge clk_bit)
        if (!run || mode_open) begin
            tried <= trial_mask(sel);
            used  <= array_mask(trial_mask(sel));
        end

    // Sequencer
    always_ff @(posedge clk_bit or negedge run)
        if (!run) begin
            conn   <= 8'hff;
            armed  <= 1'b0;
            busy   <= 1'b0;
            trial  <= 8'h00;
            code   <= 8'h00;
            up_reg <= 8'h00;
            dn_reg <= 9'h1ff;
            dout   <= 8'h00;
            done   <= 1'b0;
        end else begin
            done <= 1'b0;

            if (clk_samp) begin
                conn   <= used;
                armed  <= 1'b1;
                busy   <= 1'b0;
                up_reg <= 8'h00;
                dn_reg <= 9'h000;
            end else if (armed) begin
                armed  <= 1'b0;
                busy   <= 1'b1;
                trial  <= used & ~(used >> 1);
                code   <= 8'h00;
                up_reg <= used & ~(used >> 1);
                dn_reg <= {1'b1, used >> 1};
            end else if (busy) begin
                trial       <= next_trial;
                code        <= final_code;
                up_reg      <= (up_reg & ~trial) | kept | next_trial;
                dn_reg[7:0] <= (dn_reg[7:0] | (trial & ~kept)) & ~next_trial;
                if (last_read) begin
                    busy <= 1'b0;
                    dout <= msb_align(final_code, used);
                    done <= 1'b1;
                end
            end
        end

    // Switch controls
    assign cmp_clk = busy & ~clk_bit;
    assign smp     = {9{clk_samp & run}} & {1'b1, used};
    assign up      = {8{run & !clk_samp}} & up_reg;

    // en also closes rst and the top switches directly. At power-up en is already low when the
    // simulation starts, so the flops get no reset edge before the first clk_bit edge.
    assign rst = clk_samp | !run | !en;
    assign top = conn | ({8{clk_samp}} & used) | {8{!en}};

    // Only a branch dropped by this frame's mode (connected last frame, not used now) is grounded
    // while tracking. Its top TG and rst are still closed until the clk_bit rise inside the
    // tracking phase, so it is parked with its bottom at gnd and its top at vcm. At that rise conn
    // drops it, and from then on its top, smp, up and dn stay low for as long as the mode lasts.
    always_comb
        if (run)
            dn = clk_samp ? {1'b0, conn & ~used} : dn_reg;
        else
            dn = {9{idle_settled}};

endmodule
