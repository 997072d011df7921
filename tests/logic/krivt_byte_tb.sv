// krivt_byte with every receiver on one word_clk
`timescale 1ns/1ps
module krivt_byte_tb (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         rx_clk,
    input  logic [127:0] word,
    input  logic [7:0]   reg_addr,
    input  logic [15:0]  reg_wdata,
    input  logic         reg_we,
    output logic [15:0]  reg_rdata,
    output logic [4:0]   dqs_code,
    output logic [55:0]  ref_ep,
    output logic [55:0]  ref_em,
    output logic [55:0]  ref_op,
    output logic [55:0]  ref_om,
    output logic         cal,
    output logic         gain2,
    output logic [1:0]   force_select,
    output logic         busy,
    output logic         done,
    output logic         fail
);

    krivt_byte dut (
        .clk, .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .word_clk ({8{rx_clk}}), .word,
        .dqs_code, .ref_ep, .ref_em, .ref_op, .ref_om, .cal, .gain2, .force_select,
        .busy, .done, .fail
    );

endmodule
