// Torbit chip-level model: the SAR controller's RTL driving the real-number analog core

`timescale 1ns / 1ps

module torbit (
    input  real        vin,
    input  real        vref,
    input  real        vcm,
    input  real        vdda,
    input  real        vddd,
    input  real        vss,
    input  logic       clk_bit,
    input  logic       clk_samp,
    input  logic       en,
    input  logic [8:3] sel,
    output logic [7:0] dout,
    output logic       done);

    logic       rst;
    logic       cmp_clk;
    logic [7:0] top;
    logic [7:0] up;
    logic [8:0] smp;
    logic [8:0] dn;
    logic       q;

    sar_ctrl control (
        .clk_bit(clk_bit), .clk_samp(clk_samp), .en(en), .sel(sel), .q(q),
        .rst(rst), .cmp_clk(cmp_clk), .top(top), .up(up), .smp(smp), .dn(dn),
        .dout(dout), .done(done));

    // Supplies are not modelled.
    torbit_core core (
        .vin(vin), .vref(vref), .vcm(vcm), .rst(rst), .cmp_clk(cmp_clk),
        .top(top), .up(up), .smp(smp), .dn(dn), .q(q));

endmodule
