// Reset test: every output of krivt_byte, and every register read back, is known after reset
`timescale 1ns/1ps
module krivt_byte_reset_tb;

    logic clk = 1'b0, rx_clk = 1'b0, rst_n = 1'b1;
    logic [7:0] reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic reg_we = 1'b0;
    logic [127:0] word = '0;
    logic [15:0] reg_rdata;
    logic [4:0] dqs_code;
    logic [55:0] ref_ep, ref_em, ref_op, ref_om;
    logic cal, gain2, busy, done, fail;
    logic [1:0] force_select;

    krivt_byte dut (
        .clk, .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .word_clk ({8{rx_clk}}), .word,
        .dqs_code, .ref_ep, .ref_em, .ref_op, .ref_om, .cal, .gain2, .force_select,
        .busy, .done, .fail
    );

    always #5 clk = ~clk;
    initial #3.3 forever #5 rx_clk = ~rx_clk;

    int unknown_bits = 0, checked_bits = 0, cycles = 0;

    task automatic count(input logic [255:0] bits, input int width);
        for (int i = 0; i < width; i++) begin
            checked_bits++;
            if (bits[i] === 1'bx || bits[i] === 1'bz) unknown_bits++;
        end
    endtask

    task automatic count_outputs;
        count(256'(reg_rdata), 16);
        count(256'(dqs_code), 5);
        count(256'(ref_ep), 56);
        count(256'(ref_em), 56);
        count(256'(ref_op), 56);
        count(256'(ref_om), 56);
        count(256'({cal, gain2, force_select, busy, done, fail}), 7);
    endtask

    initial begin
        int run_cycles;
        if (!$value$plusargs("cycles=%d", run_cycles)) run_cycles = 0;

        // outputs right after reset is asserted, before any clock edge
        #2 rst_n = 1'b0;
        #1 count_outputs();
        repeat (4) @(posedge clk);
        #1 count_outputs();
        rst_n = 1'b1;
        repeat (2) @(posedge clk);
        #1 count_outputs();

        // every register address
        for (int address = 0; address < 256; address++) begin
            @(negedge clk) reg_addr = 8'(address);
            @(negedge clk);
            count(256'(reg_rdata), 16);
        end

        // an idle stretch, for timing the simulator
        repeat (run_cycles) @(posedge clk);

        $display("unknown_bits = %0d", unknown_bits);
        $display("checked_bits = %0d", checked_bits);
        $finish;
    end

endmodule
