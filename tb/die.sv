// mash11_die: one modulator with its production-test logic

`timescale 1ns/1ps
module mash11_die #(
    parameter real BETA1 = 0.0,
    parameter real A1_EFF = 0.5,
    parameter real S2_P = 1.0,
    parameter real S2_GB = 1.0,
    parameter real S2_G1 = 0.5,
    parameter real S2_G2 = 0.5,
    parameter real VOS_IN = 0.0,
    parameter real VOS_C1 = 0.0,
    parameter real VOS_C2 = 0.0,
    parameter real VN_UV = 0.0,
    parameter integer SEED = 1,
    parameter integer STUCK1 = -1,
    parameter integer STUCK2 = -1,
    parameter real VIN = 0.1     // volts differential on vinp - vinn: x = 0.2 if short_in fails
) (
    input  logic clk,
    input  logic rst_n,
    input  logic test,
    input  logic rst_req,
    output logic rst,
    output logic short_in,
    output logic pass1,
    output logic pass2,
    output logic done
);
    // the board's references, and VIN held on the input pins: the counts come right only if
    // short_in really replaces the input
    real vdd, vss, vinp, vinn, vrefp, vrefn, vcm, ibias;
    initial begin
        vdd = 1.2;
        vss = 0.0;
        vrefp = 0.80;
        vrefn = 0.30;
        vcm = 0.55;
        vinp = 0.55 + VIN / 2.0;
        vinn = 0.55 - VIN / 2.0;
        ibias = 10e-6;
    end

    logic m_d1, m_d2, d1, d2;
    logic signed [2:0] m_d;

    mash11_model #(
        .BETA1(BETA1), .A1_EFF(A1_EFF), .S2_P(S2_P), .S2_GB(S2_GB), .S2_G1(S2_G1),
        .S2_G2(S2_G2), .VOS_IN(VOS_IN), .VOS_C1(VOS_C1), .VOS_C2(VOS_C2), .VN_UV(VN_UV),
        .SEED(SEED)
    ) u_model (
        .vdd(vdd), .vss(vss), .vinp(vinp), .vinn(vinn), .vrefp(vrefp), .vrefn(vrefn),
        .vcm(vcm), .ibias(ibias), .clk(clk), .rst(rst), .short_in(short_in),
        .d1(m_d1), .d2(m_d2), .d(m_d)
    );

    // STUCK1/STUCK2 = 0 or 1 tie the wire from d1/d2 to the logic to that level; -1 leaves it on
    // the model
    assign d1 = (STUCK1 < 0) ? m_d1 : STUCK1[0];
    assign d2 = (STUCK2 < 0) ? m_d2 : STUCK2[0];

    mash_test u_test (
        .clk(clk), .rst_n(rst_n), .test(test), .d1(d1), .d2(d2), .rst_req(rst_req),
        .rst(rst), .short_in(short_in), .pass1(pass1), .pass2(pass2), .done(done)
    );
endmodule
