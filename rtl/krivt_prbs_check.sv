// PRBS7 checker for one lane, one 16-bit word per word, bit 0 earliest.
// It predicts every bit from the seven before it (x^7 + x^6 + 1), from the received bits while it
// synchronises and from its own state once free-running. It locks only on an error-free word with
// a non-zero state and 60 to 68 ones in the last 127 bits, so all zeros or all ones never lock.
module krivt_prbs_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        valid,
    input  logic [15:0] word,
    input  logic        restart,
    input  logic        free_run,
    output logic        locked,
    output logic [15:0] errors,
    output logic [15:0] reference,
    output logic        reference_last
);

    logic [6:0] state, state_next;
    logic [15:0] word_errors;
    logic [4:0] word_error_count, word_ones;
    logic [4:0] past_ones [7];
    logic [6:0] past_first;
    logic [2:0] filled;
    logic [7:0] window_ones;
    logic lock_now;

    // bit prediction
    always_comb begin
        state_next = state;
        for (int i = 0; i < 16; i++) begin
            reference[i] = state_next[6] ^ state_next[5];
            word_errors[i] = word[i] ^ reference[i];
            state_next = {state_next[5:0], free_run ? reference[i] : word[i]};
        end
    end
    assign reference_last = state[0];

    always_comb begin
        word_error_count = '0;
        word_ones = '0;
        for (int i = 0; i < 16; i++) begin
            word_error_count = word_error_count + word_errors[i];
            word_ones = word_ones + word[i];
        end
    end

    // ones in the last 127 bits: this word, six whole words and fifteen bits of the seventh
    always_comb begin
        window_ones = {3'b0, word_ones} + {3'b0, past_ones[6]} - {7'b0, past_first[6]};
        for (int i = 0; i < 6; i++) window_ones = window_ones + {3'b0, past_ones[i]};
    end

    assign lock_now = filled == 3'd7 && state_next != 7'd0 && word_error_count == 5'd0
                      && window_ones >= 8'd60 && window_ones <= 8'd68;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= '0;
            filled <= '0;
            past_first <= '0;
            for (int i = 0; i < 7; i++) past_ones[i] <= '0;
        end else if (valid) begin
            state <= state_next;
            if (filled != 3'd7) filled <= filled + 1'b1;
            past_ones[0] <= word_ones;
            for (int i = 1; i < 7; i++) past_ones[i] <= past_ones[i-1];
            past_first <= {past_first[5:0], word[0]};
        end

    // lock and error count
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            locked <= 1'b0;
            errors <= '0;
        end else if (restart) begin
            locked <= 1'b0;
            errors <= '0;
        end else if (valid) begin
            if (!locked && !free_run) locked <= lock_now;
            if (locked || free_run)
                errors <= (errors > 16'hffff - 16'd16) ? 16'hffff : errors + word_error_count;
        end

endmodule
