// Read FIFO from one receiver's word_clk into the word clock
module krivt_word_fifo #(
    parameter int WIDTH = 16,
    parameter int DEPTH_LOG2 = 3
) (
    input  logic             word_clk,
    input  logic [WIDTH-1:0] word,
    input  logic             clk,
    input  logic             rst_n,
    input  logic             read,
    output logic [WIDTH-1:0] data,
    output logic             empty
);

    localparam int PTR = DEPTH_LOG2 + 1;

    logic [WIDTH-1:0] memory [1 << DEPTH_LOG2];
    logic [PTR-1:0] write_bin, write_gray, read_bin, read_gray;
    logic [PTR-1:0] read_gray_w1, read_gray_w2, write_gray_r1, write_gray_r2;
    logic [1:0] write_reset_sync;
    logic write_rst_n, full;

    // reset released in the write domain
    always_ff @(posedge word_clk or negedge rst_n)
        if (!rst_n) write_reset_sync <= 2'b00;
        else        write_reset_sync <= {write_reset_sync[0], 1'b1};
    assign write_rst_n = write_reset_sync[1];

    // write side
    logic [PTR-1:0] write_bin_next;
    assign write_bin_next = write_bin + 1'b1;
    assign full = write_gray == {~read_gray_w2[PTR-1:PTR-2], read_gray_w2[PTR-3:0]};

    always_ff @(posedge word_clk or negedge write_rst_n)
        if (!write_rst_n) begin
            write_bin  <= '0;
            write_gray <= '0;
        end else if (!full) begin
            write_bin  <= write_bin_next;
            write_gray <= write_bin_next ^ (write_bin_next >> 1);
        end

    always_ff @(posedge word_clk)
        if (write_rst_n && !full) memory[write_bin[DEPTH_LOG2-1:0]] <= word;

    always_ff @(posedge word_clk or negedge write_rst_n)
        if (!write_rst_n) {read_gray_w2, read_gray_w1} <= '0;
        else              {read_gray_w2, read_gray_w1} <= {read_gray_w1, read_gray};

    // read side
    logic [PTR-1:0] read_bin_next;
    assign read_bin_next = read_bin + 1'b1;
    assign empty = read_gray == write_gray_r2;
    assign data = memory[read_bin[DEPTH_LOG2-1:0]];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {write_gray_r2, write_gray_r1} <= '0;
        else        {write_gray_r2, write_gray_r1} <= {write_gray_r1, write_gray};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            read_bin  <= '0;
            read_gray <= '0;
        end else if (read && !empty) begin
            read_bin  <= read_bin_next;
            read_gray <= read_bin_next ^ (read_bin_next >> 1);
        end

endmodule
