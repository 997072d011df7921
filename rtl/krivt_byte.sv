// Byte-lane logic of the KRIVT read receiver: eight DQ lanes and one strobe on the word clock.
// A training run calibrates every slicer's offset at both ramp gains, sweeps the strobe code for
// the widest error-free run, relocks the PRBS7 checkers there and learns h1 by sign-sign LMS on
// each phase's plus slicer, then loads the data-mode codes, repeats the sweep and counts errors.
// Every code write is followed by a discard of words, and every step has one time-out for the
// whole step. Results and flags are read back through the register port.
module krivt_byte (
    input  logic         clk,
    input  logic         rst_n,

    // register port
    input  logic [7:0]   reg_addr,
    input  logic [15:0]  reg_wdata,
    input  logic         reg_we,
    output logic [15:0]  reg_rdata,

    // receivers
    input  logic [7:0]   word_clk,
    input  logic [127:0] word,

    // front-end codes, lane n at [7n+6:7n], sign and magnitude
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

    localparam logic [1:0] FORCE_PLUS = 2'b01, FORCE_MINUS = 2'b10;

    typedef enum logic [4:0] {
        IDLE, DISCARD,
        CAL_TRY, CAL_COUNT, CAL_NEXT, CAL_STORE, CAL_CHECK,
        SWEEP_START, SWEEP_TRY, SWEEP_LOCK, SWEEP_CHECK, SWEEP_END, SWEEP_DONE,
        RELOCK_LOCK, RELOCK_CHECK,
        LMS_START, LMS_COUNT, LMS_NEXT, LMS_LEVEL_END,
        H1_OPERANDS, H1_SETUP, H1_DIVIDE, H1_STORE,
        DATA_START, FINAL_LOCK, FINAL_COUNT,
        FINISH
    } state_t;

    // registers
    logic [7:0]  discard_words;
    logic [15:0] timeout_cycles;
    logic [7:0]  lms_steps;
    logic [7:0]  ratio_nominal;
    logic [15:0] final_words;
    logic        start;

    // word FIFOs
    logic [15:0] lane_word [8];
    logic [7:0]  lane_empty;
    logic        word_valid;

    for (genvar l = 0; l < 8; l++) begin : fifo
        krivt_word_fifo u_fifo (
            .word_clk (word_clk[l]),
            .word     (word[16*l +: 16]),
            .clk      (clk),
            .rst_n    (rst_n),
            .read     (word_valid),
            .data     (lane_word[l]),
            .empty    (lane_empty[l])
        );
    end
    assign word_valid = ~|lane_empty;

    // checkers
    logic        restart, free_run;
    logic [7:0]  locked;
    logic [15:0] lane_errors [8];
    logic [15:0] reference [8];
    logic [7:0]  reference_last;
    logic        all_locked, no_errors;

    for (genvar l = 0; l < 8; l++) begin : check
        krivt_prbs_check u_check (
            .clk            (clk),
            .rst_n          (rst_n),
            .valid          (word_valid),
            .word           (lane_word[l]),
            .restart        (restart),
            .free_run       (free_run),
            .locked         (locked[l]),
            .errors         (lane_errors[l]),
            .reference      (reference[l]),
            .reference_last (reference_last[l])
        );
    end
    assign all_locked = &locked;
    always_comb begin
        no_errors = 1'b1;
        for (int l = 0; l < 8; l++) if (lane_errors[l] != 16'd0) no_errors = 1'b0;
    end

    // sequencer state
    state_t state, after_discard;
    logic [2:0]  step, fail_step;
    logic [15:0] step_timer;
    logic [7:0]  discard_count, word_count;
    logic [15:0] long_count;
    logic        timed_out, cal_failed, sweep_failed, relock_failed, lms_rejected, final_failed;

    logic signed [6:0] code [32];
    logic signed [6:0] trim1 [32];
    logic signed [6:0] trim2 [32];
    logic [31:0] cal_flag1, cal_flag2;

    // offset calibration
    logic [1:0]  cal_pass, cal_trial;
    logic [2:0]  sar_bit;
    logic [6:0]  sar [32];
    logic [6:0]  ones_even [8];
    logic [6:0]  ones_odd [8];
    logic [6:0]  ones_below_even [8];
    logic [6:0]  ones_below_odd [8];
    logic [6:0]  below [32];
    logic [6:0]  above [32];
    logic signed [6:0] split_code [32];

    // strobe sweep
    logic        final_sweep, sweep_pass;
    logic [4:0]  sweep_code;
    logic [5:0]  run_start, run_length, best_start, best_length;
    logic [4:0]  first_code, final_code;
    logic [5:0]  first_length, final_length;
    logic [5:0]  next_run_start, next_run_length;

    // h1 adaptation, lane n phase p at index 2n+p
    logic [1:0]  lms_level;
    logic [7:0]  lms_step;
    logic signed [6:0]  lms_code [16];
    logic signed [6:0]  block_sum [16];
    logic signed [11:0] level_sum [16];
    logic signed [11:0] sum11 [16];
    logic signed [11:0] sum10 [16];
    logic signed [11:0] sum10_gain1 [16];
    logic [15:0] h1_rejected, ratio_fallback;
    logic [5:0]  h1 [16];
    logic [5:0]  h1_lane [8];
    logic [3:0]  h1_index;
    logic [4:0]  divide_count;
    logic [23:0] dividend, quotient;
    logic [17:0] divisor, remainder;
    logic [11:0] difference_q, numerator_q, denominator_q;
    logic        accepted_q, nominal_q;
    logic        h1_valid;

    logic [15:0] final_errors [8];
    logic [4:0]  centre;
    logic        run_flagged;
    logic signed [6:0] lms_start [16];
    logic signed [6:0] lms_new [16];
    logic signed [13:0] level11, level10, level10_gain1, difference_signed;
    logic [11:0] difference, numerator, denominator;
    logic        h1_accepted, use_nominal;
    logic [17:0] remainder_shifted;
    logic [15:0] status;

    // saturation at the trim range
    function automatic logic signed [6:0] clip(input logic signed [12:0] value);
        if (value > 13'sd63) return 7'sd63;
        if (value < -13'sd63) return -7'sd63;
        return value[6:0];
    endfunction

    function automatic logic [6:0] sign_magnitude(input logic signed [6:0] value);
        return value[6] ? {1'b1, 6'(-value)} : {1'b0, value[5:0]};
    endfunction

    // sum of y above the threshold, over the bits of one phase with the chosen (d[k], d[k-1])
    function automatic logic signed [4:0] lms_vote(input logic [15:0] bits, input logic [15:0] data,
                                                   input logic data_last, input logic phase,
                                                   input logic after_one);
        logic signed [4:0] sum;
        logic previous;
        sum = '0;
        for (int i = 0; i < 16; i += 2) begin
            previous = (i + phase == 0) ? data_last : data[i + phase - 1];
            if (data[i + phase] && previous == after_one)
                sum = bits[i + phase] ? sum + 5'sd1 : sum - 5'sd1;
        end
        return sum;
    endfunction

    function automatic logic [3:0] count_ones(input logic [15:0] bits, input logic phase);
        logic [3:0] sum;
        sum = '0;
        for (int i = 0; i < 16; i += 2) sum = sum + bits[i + phase];
        return sum;
    endfunction

    // run bookkeeping of the sweep
    always_comb begin
        next_run_length = sweep_pass ? run_length + 6'd1 : 6'd0;
        next_run_start = (sweep_pass && run_length == 6'd0) ? {1'b0, sweep_code} : run_start;
    end

    // register writes
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            discard_words  <= 8'd12;
            timeout_cycles <= 16'd16384;
            // 80 LMS steps climb to a gain-2 level 62 codes above the trim and leave 16 to average
            lms_steps      <= 8'd80;
            ratio_nominal  <= 8'd128;
            final_words    <= 16'd128;
            start          <= 1'b0;
        end else begin
            start <= 1'b0;
            if (reg_we)
                case (reg_addr)
                    8'h00: start <= reg_wdata[0];
                    8'h02: discard_words <= reg_wdata[7:0];
                    8'h03: timeout_cycles <= reg_wdata;
                    8'h04: lms_steps <= reg_wdata[7:0] < 8'd16 ? 8'd16 : reg_wdata[7:0];
                    8'h05: ratio_nominal <= reg_wdata[7:0];
                    8'h06: final_words <= reg_wdata;
                    default: ;
                endcase
        end

    // training sequencer
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= IDLE;
            after_discard <= IDLE;
            step <= '0;
            fail_step <= '0;
            step_timer <= '0;
            discard_count <= '0;
            word_count <= '0;
            long_count <= '0;
            restart <= 1'b0;
            free_run <= 1'b0;
            busy <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
            {timed_out, cal_failed, sweep_failed, relock_failed, lms_rejected, final_failed} <= '0;
            dqs_code <= '0;
            cal <= 1'b0;
            gain2 <= 1'b0;
            force_select <= 2'b00;
            cal_flag1 <= '0;
            cal_flag2 <= '0;
            cal_pass <= '0;
            cal_trial <= '0;
            sar_bit <= '0;
            final_sweep <= 1'b0;
            sweep_pass <= 1'b0;
            sweep_code <= '0;
            {run_start, run_length, best_start, best_length} <= '0;
            {first_code, final_code, first_length, final_length} <= '0;
            lms_level <= '0;
            lms_step <= '0;
            {h1_rejected, ratio_fallback} <= '0;
            h1_index <= '0;
            divide_count <= '0;
            {dividend, quotient, divisor, remainder} <= '0;
            {difference_q, numerator_q, denominator_q, accepted_q, nominal_q} <= '0;
            h1_valid <= 1'b0;
            for (int s = 0; s < 32; s++) begin
                code[s] <= '0;
                trim1[s] <= '0;
                trim2[s] <= '0;
                sar[s] <= '0;
            end
            for (int l = 0; l < 8; l++) begin
                ones_even[l] <= '0;
                ones_odd[l] <= '0;
                ones_below_even[l] <= '0;
                ones_below_odd[l] <= '0;
                final_errors[l] <= '0;
            end
            for (int p = 0; p < 16; p++) begin
                lms_code[p] <= '0;
                block_sum[p] <= '0;
                level_sum[p] <= '0;
                sum11[p] <= '0;
                sum10[p] <= '0;
                sum10_gain1[p] <= '0;
                h1[p] <= '0;
            end
        end else begin
            restart <= 1'b0;
            step_timer <= step_timer + 16'd1;

            if (busy && step_timer >= timeout_cycles) begin
                timed_out <= 1'b1;
                fail_step <= step;
                state <= FINISH;
            end else case (state)

                IDLE: if (start) begin
                    busy <= 1'b1;
                    {done, fail, timed_out, cal_failed, sweep_failed, relock_failed,
                     lms_rejected, final_failed} <= '0;
                    {cal_flag1, cal_flag2, h1_rejected, ratio_fallback} <= '0;
                    free_run <= 1'b0;
                    step <= 3'd1;
                    step_timer <= '0;
                    cal <= 1'b1;
                    gain2 <= 1'b0;
                    force_select <= FORCE_PLUS;
                    cal_pass <= 2'd0;
                    cal_trial <= 2'd0;
                    sar_bit <= 3'd6;
                    for (int s = 0; s < 32; s++) sar[s] <= '0;
                    for (int p = 0; p < 16; p++) h1[p] <= '0;
                    state <= CAL_TRY;
                end

                // exactly discard_words words pass before anything is counted
                DISCARD: if (discard_count == discard_words) begin
                    restart <= 1'b1;
                    word_count <= '0;
                    long_count <= '0;
                    state <= after_discard;
                end else if (word_valid) discard_count <= discard_count + 8'd1;

                // 1: offset calibration, one bit of every active slicer's code per trial, then the
                // codes on both sides of the even split once more
                CAL_TRY: begin
                    for (int s = 0; s < 32; s++)
                        if (s[0] == cal_pass[0])
                            case (cal_trial)
                                2'd0: code[s] <= 7'(sar[s] | (7'd1 << sar_bit)) - 7'sd64;
                                2'd1: code[s] <= clip(13'(sar[s]) - 13'sd64);
                                default: code[s] <= clip(13'(sar[s]) - 13'sd63);
                            endcase
                    for (int l = 0; l < 8; l++) begin
                        ones_even[l] <= '0;
                        ones_odd[l] <= '0;
                    end
                    discard_count <= '0;
                    after_discard <= CAL_COUNT;
                    state <= DISCARD;
                end

                CAL_COUNT: if (word_count == 8'd8) state <= CAL_NEXT;
                else if (word_valid) begin
                    word_count <= word_count + 8'd1;
                    for (int l = 0; l < 8; l++) begin
                        ones_even[l] <= ones_even[l] + count_ones(lane_word[l], 1'b0);
                        ones_odd[l] <= ones_odd[l] + count_ones(lane_word[l], 1'b1);
                    end
                end

                CAL_NEXT: if (cal_trial == 2'd0) begin
                    for (int l = 0; l < 8; l++) begin
                        if (ones_even[l] > 7'd32) sar[4*l + cal_pass[0]] <= sar[4*l + cal_pass[0]] | (7'd1 << sar_bit);
                        if (ones_odd[l] > 7'd32) sar[4*l + 2 + cal_pass[0]] <= sar[4*l + 2 + cal_pass[0]] | (7'd1 << sar_bit);
                    end
                    if (sar_bit == 3'd0) cal_trial <= 2'd1;
                    else sar_bit <= sar_bit - 3'd1;
                    state <= CAL_TRY;
                end else if (cal_trial == 2'd1) begin
                    for (int l = 0; l < 8; l++) begin
                        ones_below_even[l] <= ones_even[l];
                        ones_below_odd[l] <= ones_odd[l];
                    end
                    cal_trial <= 2'd2;
                    state <= CAL_TRY;
                end else state <= CAL_STORE;

                // the code stops at a rail when the split never changes sign
                CAL_STORE: begin
                    for (int s = 0; s < 32; s++)
                        if (s[0] == cal_pass[0]) begin
                            if (cal_pass[1]) begin
                                trim2[s] <= split_code[s];
                                cal_flag2[s] <= sar[s] == 7'd127 || sar[s] == 7'd0;
                            end else begin
                                trim1[s] <= split_code[s];
                                cal_flag1[s] <= sar[s] == 7'd127 || sar[s] == 7'd0;
                            end
                            sar[s] <= '0;
                        end
                    sar_bit <= 3'd6;
                    cal_trial <= 2'd0;
                    if (cal_pass != 2'd3) begin
                        cal_pass <= cal_pass + 2'd1;
                        gain2 <= cal_pass != 2'd0;
                        force_select <= cal_pass[0] ? FORCE_PLUS : FORCE_MINUS;
                        state <= CAL_TRY;
                    end else state <= CAL_CHECK;
                end

                CAL_CHECK: begin
                    if (|cal_flag1 || |cal_flag2) begin
                        cal_failed <= 1'b1;
                        fail_step <= step;
                        state <= FINISH;
                    end else begin
                        step <= 3'd2;
                        step_timer <= '0;
                        cal <= 1'b0;
                        gain2 <= 1'b0;
                        force_select <= 2'b00;
                        for (int t = 0; t < 32; t++) code[t] <= trim1[t];
                        final_sweep <= 1'b0;
                        state <= SWEEP_START;
                    end
                end

                // 2 and 5: strobe sweep over every code
                SWEEP_START: begin
                    {run_start, run_length, best_start, best_length} <= '0;
                    sweep_code <= '0;
                    state <= SWEEP_TRY;
                end

                SWEEP_TRY: begin
                    free_run <= 1'b0;
                    dqs_code <= sweep_code;
                    discard_count <= '0;
                    after_discard <= SWEEP_LOCK;
                    state <= DISCARD;
                end

                // a code that does not lock fails and the sweep goes on
                SWEEP_LOCK: if (all_locked) begin
                    word_count <= '0;
                    state <= SWEEP_CHECK;
                end else if (word_count == 8'd8) begin
                    sweep_pass <= 1'b0;
                    state <= SWEEP_END;
                end else if (word_valid) word_count <= word_count + 8'd1;

                SWEEP_CHECK: if (word_count == 8'd16) begin
                    sweep_pass <= no_errors;
                    state <= SWEEP_END;
                end else if (word_valid) word_count <= word_count + 8'd1;

                SWEEP_END: begin
                    run_start <= next_run_start;
                    run_length <= next_run_length;
                    if (next_run_length > best_length) begin
                        best_start <= next_run_start;
                        best_length <= next_run_length;
                    end
                    if (sweep_code == 5'd31) state <= SWEEP_DONE;
                    else begin
                        sweep_code <= sweep_code + 5'd1;
                        state <= SWEEP_TRY;
                    end
                end

                SWEEP_DONE: if (!final_sweep) begin
                    first_code <= centre;
                    first_length <= best_length;
                    if (run_flagged) begin
                        sweep_failed <= 1'b1;
                        fail_step <= step;
                        state <= FINISH;
                    end else begin
                        step <= 3'd3;
                        step_timer <= '0;
                        dqs_code <= centre;
                        discard_count <= '0;
                        after_discard <= RELOCK_LOCK;
                        state <= DISCARD;
                    end
                end else begin
                    final_code <= centre;
                    final_length <= best_length;
                    if (run_flagged) begin
                        final_failed <= 1'b1;
                        fail_step <= step;
                        state <= FINISH;
                    end else begin
                        dqs_code <= centre;
                        discard_count <= '0;
                        after_discard <= FINAL_LOCK;
                        state <= DISCARD;
                    end
                end

                // 3: reference lock at the chosen code, h1 at zero, gain 1, no forced select
                RELOCK_LOCK: if (all_locked) begin
                    word_count <= '0;
                    state <= RELOCK_CHECK;
                end else if (word_count == 8'd8) begin
                    relock_failed <= 1'b1;
                    fail_step <= step;
                    state <= FINISH;
                end else if (word_valid) word_count <= word_count + 8'd1;

                RELOCK_CHECK: if (word_count == 8'd16) begin
                    if (no_errors) begin
                        free_run <= 1'b1;
                        step <= 3'd4;
                        step_timer <= '0;
                        lms_level <= 2'd0;
                        state <= LMS_START;
                    end else begin
                        relock_failed <= 1'b1;
                        fail_step <= step;
                        state <= FINISH;
                    end
                end else if (word_valid) word_count <= word_count + 8'd1;

                // 4: levels (1,1) and (1,0) at gain 2, then (1,0) at gain 1 for the gain ratio
                LMS_START: begin
                    gain2 <= lms_level != 2'd2;
                    force_select <= FORCE_PLUS;
                    for (int p = 0; p < 16; p++) begin
                        lms_code[p] <= lms_start[p];
                        code[2*p] <= lms_start[p];
                        block_sum[p] <= '0;
                        level_sum[p] <= '0;
                    end
                    lms_step <= '0;
                    discard_count <= '0;
                    after_discard <= LMS_COUNT;
                    state <= DISCARD;
                end

                LMS_COUNT: if (word_count == 8'd4) state <= LMS_NEXT;
                else if (word_valid) begin
                    word_count <= word_count + 8'd1;
                    for (int p = 0; p < 16; p++)
                        block_sum[p] <= block_sum[p] + 7'(lms_vote(lane_word[p/2], reference[p/2],
                                                        reference_last[p/2], p[0], lms_level == 2'd0));
                end

                LMS_NEXT: begin
                    for (int p = 0; p < 16; p++) begin
                        lms_code[p] <= lms_new[p];
                        code[2*p] <= lms_new[p];
                        block_sum[p] <= '0;
                        if (lms_step >= lms_steps - 8'd16) level_sum[p] <= level_sum[p] + 12'(lms_new[p]);
                    end
                    lms_step <= lms_step + 8'd1;
                    if (lms_step == lms_steps - 8'd1) state <= LMS_LEVEL_END;
                    else begin
                        discard_count <= '0;
                        after_discard <= LMS_COUNT;
                        state <= DISCARD;
                    end
                end

                LMS_LEVEL_END: begin
                    for (int p = 0; p < 16; p++)
                        case (lms_level)
                            2'd0: sum11[p] <= level_sum[p];
                            2'd1: sum10[p] <= level_sum[p];
                            default: sum10_gain1[p] <= level_sum[p];
                        endcase
                    if (lms_level == 2'd2) begin
                        gain2 <= 1'b0;
                        force_select <= 2'b00;
                        h1_index <= '0;
                        state <= H1_OPERANDS;
                    end else begin
                        lms_level <= lms_level + 2'd1;
                        state <= LMS_START;
                    end
                end

                // The level arithmetic and the multiply take a clock each, because together
                // they do not fit one 10 ns cycle at the slow corner.
                H1_OPERANDS: begin
                    difference_q <= difference;
                    numerator_q <= numerator;
                    denominator_q <= denominator;
                    accepted_q <= h1_accepted;
                    nominal_q <= use_nominal;
                    state <= H1_SETUP;
                end

                // h1 in gain-1 codes, rounded, by a shift-subtract divider
                H1_SETUP: begin
                    ratio_fallback[h1_index] <= nominal_q;
                    quotient <= '0;
                    remainder <= '0;
                    divide_count <= '0;
                    if (!accepted_q) begin
                        h1_rejected[h1_index] <= 1'b1;
                        state <= H1_STORE;
                    end else begin
                        dividend <= 24'(difference_q * numerator_q) + 24'(denominator_q << 4);
                        divisor <= 18'(denominator_q << 5);
                        state <= H1_DIVIDE;
                    end
                end

                H1_DIVIDE: begin
                    if (remainder_shifted >= divisor) begin
                        remainder <= remainder_shifted - divisor;
                        quotient <= {quotient[22:0], 1'b1};
                    end else begin
                        remainder <= remainder_shifted;
                        quotient <= {quotient[22:0], 1'b0};
                    end
                    dividend <= dividend << 1;
                    divide_count <= divide_count + 5'd1;
                    if (divide_count == 5'd23) state <= H1_STORE;
                end

                H1_STORE: begin
                    h1[h1_index] <= quotient > 24'd63 ? 6'd63 : quotient[5:0];
                    if (h1_index != 4'd15) begin
                        h1_index <= h1_index + 4'd1;
                        state <= H1_OPERANDS;
                    end else if (|h1_rejected) begin
                        lms_rejected <= 1'b1;
                        fail_step <= step;
                        state <= FINISH;
                    end else state <= DATA_START;
                end

                // 5: data-mode codes, the sweep again and the final count
                DATA_START: begin
                    step <= 3'd5;
                    step_timer <= '0;
                    free_run <= 1'b0;
                    for (int l = 0; l < 8; l++) begin
                        code[4*l]     <= clip(13'(trim1[4*l])     + 13'(h1_lane[l]));
                        code[4*l + 1] <= clip(13'(trim1[4*l + 1]) - 13'(h1_lane[l]));
                        code[4*l + 2] <= clip(13'(trim1[4*l + 2]) + 13'(h1_lane[l]));
                        code[4*l + 3] <= clip(13'(trim1[4*l + 3]) - 13'(h1_lane[l]));
                    end
                    final_sweep <= 1'b1;
                    state <= SWEEP_START;
                end

                FINAL_LOCK: if (all_locked) begin
                    free_run <= 1'b1;
                    long_count <= '0;
                    state <= FINAL_COUNT;
                end else if (word_count == 8'd8) begin
                    final_failed <= 1'b1;
                    fail_step <= step;
                    state <= FINISH;
                end else if (word_valid) word_count <= word_count + 8'd1;

                FINAL_COUNT: if (long_count == final_words) begin
                    for (int l = 0; l < 8; l++) final_errors[l] <= lane_errors[l];
                    if (!no_errors) begin
                        final_failed <= 1'b1;
                        fail_step <= step;
                    end
                    state <= FINISH;
                end else if (word_valid) long_count <= long_count + 16'd1;

                FINISH: begin
                    busy <= 1'b0;
                    done <= 1'b1;
                    fail <= timed_out | cal_failed | sweep_failed | relock_failed | lms_rejected | final_failed;
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end

    // the code of the two around the split whose count of ones lies nearer 32
    always_comb
        for (int s = 0; s < 32; s++) begin
            below[s] = s[1] ? ones_below_odd[s/4] : ones_below_even[s/4];
            above[s] = s[1] ? ones_odd[s/4] : ones_even[s/4];
            if (sar[s] == 7'd127) split_code[s] = 7'sd63;
            else if (sar[s] != 7'd0 && 8'(below[s]) + 8'(above[s]) < 8'd64) split_code[s] = 7'(sar[s]) - 7'sd64;
            else split_code[s] = 7'(sar[s]) - 7'sd63;
        end

    // chosen strobe code
    assign centre = 5'(best_start + (best_length - 6'd1) / 2);
    assign run_flagged = best_length < 6'd3 || best_length == 6'd32;

    // LMS start and step
    always_comb
        for (int p = 0; p < 16; p++) begin
            case (lms_level)
                2'd0: lms_start[p] = trim2[2*p];
                2'd1: lms_start[p] = lms_code[p];
                default: lms_start[p] = clip(13'(trim1[2*p]) + 13'sd2 * (13'(lms_code[p]) - 13'(trim2[2*p])));
            endcase
            if (block_sum[p] > 7'sd0)      lms_new[p] = clip(13'(lms_code[p]) + 13'sd1);
            else if (block_sum[p] < 7'sd0) lms_new[p] = clip(13'(lms_code[p]) - 13'sd1);
            else                           lms_new[p] = lms_code[p];
        end

    // both phases see the same pad, so a lane applies the mean of its two phases' h1 to halve
    // the spread that the PRBS7 pattern leaves in each phase's 16-code level averages
    always_comb
        for (int l = 0; l < 8; l++) h1_lane[l] = 6'((7'(h1[2*l]) + 7'(h1[2*l + 1]) + 7'd1) >> 1);

    // levels above each slicer's own trim, in sixteenths of a code
    always_comb begin
        level11 = 14'(sum11[h1_index]) - 14'(trim2[2*h1_index]) * 14'sd16;
        level10 = 14'(sum10[h1_index]) - 14'(trim2[2*h1_index]) * 14'sd16;
        level10_gain1 = 14'(sum10_gain1[h1_index]) - 14'(trim1[2*h1_index]) * 14'sd16;
        difference_signed = level11 - level10;
        h1_accepted = level10 > 14'sd0 && difference_signed > 14'sd0 && difference_signed < 14'sd2 * level10;
        // the gain-1 level is out of reach when its codes average 62.5 or more, because the LMS
        // then sits on the rail, and the RATIO register stands in for the measured ratio
        use_nominal = sum10_gain1[h1_index] >= 12'sd1000 || sum10_gain1[h1_index] <= -12'sd1000
                      || level10_gain1 <= 14'sd0;
        difference = 12'(difference_signed);
        numerator = use_nominal ? 12'(ratio_nominal) : 12'(level10_gain1);
        denominator = use_nominal ? 12'd64 : 12'(level10);
        remainder_shifted = {remainder[16:0], dividend[23]};
    end

    // front-end codes
    always_comb
        for (int l = 0; l < 8; l++) begin
            ref_ep[7*l +: 7] = sign_magnitude(code[4*l]);
            ref_em[7*l +: 7] = sign_magnitude(code[4*l + 1]);
            ref_op[7*l +: 7] = sign_magnitude(code[4*l + 2]);
            ref_om[7*l +: 7] = sign_magnitude(code[4*l + 3]);
        end

    // register reads
    assign status = {1'b0, fail_step, 2'b0, |ratio_fallback, final_failed, lms_rejected, relock_failed,
                     sweep_failed, cal_failed, timed_out, fail, done, busy};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reg_rdata <= '0;
        else case (reg_addr[7:4])
            4'h0: case (reg_addr[3:0])
                4'h0: reg_rdata <= {15'b0, busy};
                4'h1: reg_rdata <= status;
                4'h2: reg_rdata <= {8'b0, discard_words};
                4'h3: reg_rdata <= timeout_cycles;
                4'h4: reg_rdata <= {8'b0, lms_steps};
                4'h5: reg_rdata <= {8'b0, ratio_nominal};
                4'h6: reg_rdata <= final_words;
                4'h7: reg_rdata <= {2'b0, first_length, 3'b0, first_code};
                4'h8: reg_rdata <= {2'b0, final_length, 3'b0, final_code};
                4'h9: reg_rdata <= {5'b0, step, 3'b0, dqs_code};
                4'ha: reg_rdata <= cal_flag1[15:0];
                4'hb: reg_rdata <= cal_flag1[31:16];
                4'hc: reg_rdata <= cal_flag2[15:0];
                4'hd: reg_rdata <= cal_flag2[31:16];
                4'he: reg_rdata <= h1_rejected;
                default: reg_rdata <= ratio_fallback;
            endcase
            4'h1: reg_rdata <= reg_addr[3] ? 16'd0 : final_errors[reg_addr[2:0]];
            4'h2: reg_rdata <= {10'b0, h1[reg_addr[3:0]]};
            4'h3: reg_rdata <= reg_addr[3] ? 16'd0 : {10'b0, h1_lane[reg_addr[2:0]]};
            4'h4, 4'h5: reg_rdata <= {{9{trim1[reg_addr[4:0]][6]}}, trim1[reg_addr[4:0]]};
            4'h6, 4'h7: reg_rdata <= {{9{trim2[reg_addr[4:0]][6]}}, trim2[reg_addr[4:0]]};
            4'h8: reg_rdata <= {{4{sum11[reg_addr[3:0]][11]}}, sum11[reg_addr[3:0]]};
            4'h9: reg_rdata <= {{4{sum10[reg_addr[3:0]][11]}}, sum10[reg_addr[3:0]]};
            4'ha: reg_rdata <= {{4{sum10_gain1[reg_addr[3:0]][11]}}, sum10_gain1[reg_addr[3:0]]};
            default: reg_rdata <= '0;
        endcase

endmodule
