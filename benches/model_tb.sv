// Model bench: an 8-bit code-density ramp, a full-scale sine, or a list of inputs each in its own
// mode, through the chip-level model

`timescale 1ns / 1ps

module model_tb;

    localparam real PI = 3.14159265358979323846;

    // 83 cycles in 8192 samples at 100 kS/s, 1013.18 Hz
    localparam int  SINE_COUNT  = 8192;
    localparam int  SINE_CYCLES = 83;
    localparam real FRAME_NS    = 10000.0;

    // Frames converted at the first input before the record starts
    localparam int WARMUP = 2;

    real        vin = 0.0;
    real        vref = 0.9;
    real        vcm = 0.9;
    real        supply = 1.8;
    logic       clk_bit = 1'b0;
    logic       clk_samp = 1'b0;
    logic       en = 1'b0;
    logic [8:3] sel = 6'b100000;
    logic [7:0] dout;
    logic       done;

    string kind;
    string path;
    logic  sine = 1'b0;
    int    per_code = 64;
    int    over_range = 24;
    int    count;
    int    record;
    int    frame = -1;
    int    recorded = 0;
    real   first_sample;
    string inputs;
    int    list_bits[$];
    real   list_vin[$];
    int    next;

    torbit dut (
        .vin(vin), .vref(vref), .vcm(vcm), .vdda(supply), .vddd(supply), .vss(0.0),
        .clk_bit(clk_bit), .clk_samp(clk_samp), .en(en), .sel(sel), .dout(dout), .done(done));

    // Ramp from over_range LSB below 0 to as far above vref, per_code steps an LSB. 24 LSB (84 mV)
    // covers the comparator's whole trip search, so a grossly offset converter still gives a record.
    function automatic real ramp_level(input int index);
        real lsb = vref / 256.0;
        return (index - over_range * per_code) * lsb / per_code;
    endfunction

    function automatic real sine_level(input real time_ns);
        real phase = 2.0 * PI * SINE_CYCLES * (time_ns - first_sample) / (SINE_COUNT * FRAME_NS);
        return vref / 2.0 * (1.0 + $sin(phase));
    endfunction

    initial begin
        if (!$value$plusargs("kind=%s", kind) || !(kind == "ramp" || kind == "sine" || kind == "list"))
            $fatal(1, "model_tb: +kind=ramp, sine or list");
        if (!$value$plusargs("record=%s", path))
            $fatal(1, "model_tb: no +record=FILE");
        void'($value$plusargs("vref=%f", vref));
        void'($value$plusargs("vcm=%f", vcm));
        void'($value$plusargs("supply=%f", supply));
        void'($value$plusargs("per_code=%d", per_code));
        sine = kind == "sine";
        count = sine ? SINE_COUNT : (256 + 2 * over_range) * per_code;
        if (kind == "list")
            read_inputs();

        record = $fopen(path, "w");
        if (record == 0)
            $fatal(1, "model_tb: can't write %s", path);
        $fwrite(record, "# torbit record %s bits 8 count %0d\n", kind, count);
    end

    // A list holds one input a line, as its resolution in bits and vin in volts.
    task read_inputs();
        int  file;
        int  bits;
        real level;

        if (!$value$plusargs("inputs=%s", inputs))
            $fatal(1, "model_tb: a list needs +inputs=FILE");
        file = $fopen(inputs, "r");
        if (file == 0)
            $fatal(1, "model_tb: can't open %s", inputs);
        while (!$feof(file)) begin
            if ($fscanf(file, "%d %f\n", bits, level) != 2 || bits < 3 || bits > 8)
                $fatal(1, "model_tb: unreadable line in %s", inputs);
            list_bits.push_back(bits);
            list_vin.push_back(level);
        end
        $fclose(file);
        if (list_bits.size() == 0)
            $fatal(1, "model_tb: %s is empty", inputs);
        count = list_bits.size();
        sel = 6'b000001 << (list_bits[0] - 3);
    endtask

    // clk_bit at 1 MHz, and clk_samp high for 1 us every 10 us between clk_bit falling edges
    always #500 clk_bit = ~clk_bit;

    initial begin
        #1500 en = 1'b1;
        forever begin
            #500 clk_samp = 1'b1;
            #1000 clk_samp = 1'b0;
            #8500;
        end
    end

    // Input for each frame, set as its tracking starts. The sine moves on while the array tracks it.
    always @(posedge clk_samp) begin
        frame++;
        if (frame > WARMUP && recorded != frame - WARMUP)
            $fatal(1, "model_tb: frame %0d gave no code", frame - 1);
        if (kind == "list") begin
            // This frame's mode is latched already; the next one's is latched as this one ends.
            next = frame + 1 - WARMUP;
            next = next < 0 ? 0 : (next >= count ? count - 1 : next);
            vin = list_vin[frame < WARMUP ? 0 : frame - WARMUP];
            sel = 6'b000001 << (list_bits[next] - 3);
        end else if (!sine)
            vin = ramp_level(frame < WARMUP ? 0 : frame - WARMUP);
        else if (frame < WARMUP)
            vin = vref / 2.0;
        else begin
            if (frame == WARMUP)
                first_sample = $realtime + 1000.0;
            while (clk_samp) begin
                vin = sine_level($realtime);
                #100;
            end
        end
    end

    // Each frame's code comes before the next frame starts.
    always @(posedge done)
        if (frame >= WARMUP) begin
            $fwrite(record, "%0d\n", dout);
            recorded++;
            if (recorded == count) begin
                $fclose(record);
                $finish;
            end
        end

endmodule
