// Real-number model of the Torbit analog core, with parameters from the file named by
// +torbit_params. While rst is closed the top sits at vcm and the sampled bottoms settle towards vin
// with the tracking loop's time constant. Once rst opens the top's charge is frozen, so each bottom
// that moves shifts the top by C[k] / C_total of its step, and leakage drains it slowly. The
// comparator decides on each rising cmp_clk and q holds in between, as the SR latch does.

`timescale 1ns / 1ps

module torbit_core (
    input  real        vin,
    input  real        vref,
    input  real        vcm,
    input  logic       rst,
    input  logic       cmp_clk,
    input  logic [7:0] top,
    input  logic [7:0] up,
    input  logic [8:0] smp,
    input  logic [8:0] dn,
    output logic       q = 1'b0);

    localparam real BOLTZMANN  = 1.380649e-23;
    localparam int  BRANCHES   = 9;
    localparam int  SETS       = 512;
    localparam int  PARAMETERS = 20;

    // Measured parameters (F, s, A, S, V, ns, C). Index 8 is the termination. cap_cut[k] is what
    // cutting branch k off adds to the top besides losing C[k]; it is negative where the branch's
    // own top wiring leaves with it.
    real cap [0:8];
    real cap_cut [0:8];
    real cap_parasitic;
    real loop_tau;
    real leak_current;
    real leak_conductance;
    real offset;
    real noise;
    real decide_delay;
    real temperature;

    // Sums of C[k] over every set of branches, so that a switch event costs a lookup rather than
    // a loop, which Icarus runs at about 1 us a step.
    real weight [0:SETS-1];
    real weight_cut [0:SETS-1];

    // Switch states since the last event. A bottom joins the tracking group when its sampling
    // switch closes and follows vin while that switch stays closed. It leaves the group when its vref
    // or gnd switch closes, and a bottom with every switch open keeps its level.
    bit       reset = 1'b1;
    bit       settling = 1'b0;
    bit [8:0] connected = '1;
    bit [8:0] sampling = '0;
    bit [8:0] group = '0;
    bit [8:0] on_vref = '0;
    real      vin_held = 0.0;
    real      last_time = 0.0;

    // A bottom in the group is at start[k] * decay + tracked, tracked being the loop's response to
    // vin from zero. group_start is the sum of C[k] start[k] over the connected members.
    real start [0:8];
    real group_start = 0.0;
    real decay = 1.0;
    real tracked = 0.0;

    // Top node charge, the sum of C[k] (V_top - V_bottom[k]) over the connected branches plus
    // C_parasitic V_top, and the node's whole capacitance
    real charge = 0.0;
    real total = 0.0;

    // Comparator and kT/C noise, seeded by +torbit_seed and left out with +torbit_quiet
    int  seed = 1;
    bit  quiet = 1'b0;

    // Icarus handles strings only at module level and compares them only with ==.
    string path;
    string name;

    // Parameter file
    initial begin
        real value;
        int  file;
        int  found;

        if (!$value$plusargs("torbit_params=%s", path))
            $fatal(1, "torbit_core: no +torbit_params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "torbit_core: can't open %s", path);

        for (int k = 0; k < BRANCHES; k++) begin
            cap_cut[k] = 0.0;
            start[k] = 0.0;
        end

        found = 0;
        while (!$feof(file)) begin
            if ($fscanf(file, "%s %f\n", name, value) != 2)
                $fatal(1, "torbit_core: unreadable line in %s", path);
            found++;
            if (name == "cap_0")                 cap[0] = value;
            else if (name == "cap_1")            cap[1] = value;
            else if (name == "cap_2")            cap[2] = value;
            else if (name == "cap_3")            cap[3] = value;
            else if (name == "cap_4")            cap[4] = value;
            else if (name == "cap_5")            cap[5] = value;
            else if (name == "cap_6")            cap[6] = value;
            else if (name == "cap_7")            cap[7] = value;
            else if (name == "cap_termination")  cap[8] = value;
            else if (name == "cap_cut_5")        cap_cut[5] = value;
            else if (name == "cap_cut_6")        cap_cut[6] = value;
            else if (name == "cap_cut_7")        cap_cut[7] = value;
            else if (name == "cap_parasitic")    cap_parasitic = value;
            else if (name == "loop_tau")         loop_tau = value;
            else if (name == "leak_current")     leak_current = value;
            else if (name == "leak_conductance") leak_conductance = value;
            else if (name == "offset")           offset = value;
            else if (name == "noise")            noise = value;
            else if (name == "decide_delay")     decide_delay = value;
            else if (name == "temperature")      temperature = value;
            else
                $fatal(1, "torbit_core: unknown parameter %s in %s", name, path);
        end
        $fclose(file);
        if (found != PARAMETERS)
            $fatal(1, "torbit_core: %s holds %0d lines for %0d parameters", path, found, PARAMETERS);

        for (int set = 0; set < SETS; set++) begin
            weight[set] = 0.0;
            weight_cut[set] = 0.0;
            for (int k = 0; k < BRANCHES; k++)
                if (set[k]) begin
                    weight[set] += cap[k];
                    weight_cut[set] += cap_cut[k];
                end
        end

        total = cap_parasitic + weight[connected];

        void'($value$plusargs("torbit_seed=%d", seed));
        quiet = $test$plusargs("torbit_quiet");
    end

    // Sum of C[k] V_bottom[k] over the connected branches
    function real driven_charge();
        return vref * weight[on_vref & connected] + decay * group_start
            + tracked * weight[group & connected];
    endfunction

    function real top_voltage();
        return (charge + driven_charge()) / total;
    endfunction

    function real bottom_level(input int k);
        if (group[k])
            return start[k] * decay + tracked;
        return on_vref[k] ? vref : 0.0;
    endfunction

    // Unit normal deviate
    function real gaussian();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // Leakage and tracking from the last event to now, under the states and the vin held since then
    task advance();
        real elapsed;
        real settle;

        elapsed = ($realtime - last_time) * 1.0e-9;
        if (elapsed > 0.0) begin
            if (!reset)
                charge -= (leak_current + leak_conductance * (top_voltage() - vcm)) * elapsed;
            if (settling) begin
                settle = $exp(-elapsed / loop_tau);
                decay *= settle;
                tracked = vin_held + (tracked - vin_held) * settle;
            end
            last_time = $realtime;
        end
        vin_held = vin;
    endtask

    // The group's members restart their step response from where they are.
    task restart_group(input bit [8:0] members);
        group_start = 0.0;
        for (int k = 0; k < BRANCHES; k++)
            if (members[k]) begin
                start[k] = bottom_level(k);
                if (connected[k])
                    group_start += cap[k] * start[k];
            end
        group = members;
        decay = 1.0;
        tracked = 0.0;
    endtask

    // Sampling switches
    always @(smp) begin : sampling_switches
        bit [8:0] closing;

        advance();
        closing = smp & ~sampling;
        if (closing != 0)
            restart_group(group | closing);
        sampling = smp;
        on_vref &= ~sampling;
        settling = sampling != 0;
    end

    // vref and gnd switches
    always @(up, dn) begin : bottom_switches
        bit [8:0] high;
        bit [8:0] low;
        bit [8:0] leaving;

        advance();
        high = {1'b0, up};
        low = dn;
        high &= ~sampling;
        low &= ~sampling & ~high;
        leaving = group & (high | low);
        if (leaving == group)
            group_start = 0.0;
        else if (leaving != 0)
            for (int k = 0; k < BRANCHES; k++)
                if (leaving[k] && connected[k])
                    group_start -= cap[k] * start[k];
        group &= ~leaving;
        on_vref = (on_vref & ~low) | high;
    end

    // Top switches. They move only while rst holds the top at vcm (sar_ctrl moves them with clk_samp
    // or with en low), so the top's charge is not carried across a change. The termination's is
    // always on.
    always @(top) begin
        advance();
        connected = {1'b1, top};
        total = cap_parasitic + weight[connected] + weight_cut[~connected];
        restart_group(group);
    end

    // Reset switch. Opening it freezes the top's charge and leaves kT/C noise on it.
    always @(rst) begin
        advance();
        if (reset && rst !== 1'b1) begin
            charge = vcm * total - driven_charge();
            if (!quiet)
                charge += gaussian() * $sqrt(BOLTZMANN * (temperature + 273.15) * total);
        end
        reset = (rst === 1'b1);
    end

    always @(vin)
        advance();

    // Comparator: q = 1 when the top is above vcm
    always @(posedge cmp_clk) begin : comparator
        real difference;

        advance();
        difference = (reset ? vcm : top_voltage()) - vcm + offset;
        if (!quiet)
            difference += noise * gaussian();
        q <= #(decide_delay) (difference > 0.0);
    end

endmodule
