// Start-up sequencer

// Ring cycles in each reference cycle
//
// The select counter's 16-state Gray count gives the cycles modulo 16 exactly. Both edges of
// clk_div are counted as well, and in each reference cycle their number times N/2 lies within
// five cycles of the true figure, which picks the multiple of 16. A count of one edge alone
// can be 8 out once clk_div's delay behind the ring is taken into account, which is a tie.
module capstrobe_cycles (
    input  logic       clk_ref,
    input  logic       rst_ref_n,
    input  logic [3:0] gray,
    input  logic [3:0] divide,
    input  logic       clk_div,
    input  logic       rst_div_n,
    output logic [5:0] cycles
);
    function automatic logic [3:0] to_gray(input logic [3:0] value);
        to_gray = value ^ (value >> 1);
    endfunction

    function automatic logic [3:0] binary(input logic [3:0] code);
        binary[3] = code[3];
        binary[2] = code[2] ^ binary[3];
        binary[1] = code[1] ^ binary[2];
        binary[0] = code[0] ^ binary[1];
    endfunction

    // Count clk_div edges in Gray code, rising and falling apart
    logic [3:0] rise_count, rise_gray, fall_count, fall_gray;

    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            rise_count <= '0;
            rise_gray  <= '0;
        end else begin
            rise_count <= rise_count + 4'd1;
            rise_gray  <= to_gray(rise_count + 4'd1);
        end
    end

    always_ff @(negedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            fall_count <= '0;
            fall_gray  <= '0;
        end else begin
            fall_count <= fall_count + 4'd1;
            fall_gray  <= to_gray(fall_count + 4'd1);
        end
    end

    // Sample every count at the reference edge
    logic [3:0] ring_sync, rise_sync, fall_sync;

    capstrobe_sync #(.WIDTH(12)) sample (
        .clk(clk_ref), .rst_n(rst_ref_n), .d({gray, rise_gray, fall_gray}), .q({ring_sync, rise_sync, fall_sync})
    );

    // Join the fine and coarse differences
    logic [3:0] ring_last, rise_last, fall_last, fine;
    logic [4:0] edges;
    logic [8:0] estimate;
    logic [9:0] excess;

    assign fine     = binary(ring_sync) - ring_last;
    assign edges    = {1'b0, binary(rise_sync) - rise_last} + {1'b0, binary(fall_sync) - fall_last};
    assign estimate = divide * edges;
    // twice the estimate's lead over the fine count
    assign excess   = {1'b0, estimate} - {5'b0, fine, 1'b0};

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            ring_last <= '0;
            rise_last <= '0;
            fall_last <= '0;
            cycles    <= '0;
        end else begin
            ring_last <= binary(ring_sync);
            rise_last <= binary(rise_sync);
            fall_last <= binary(fall_sync);
            if (excess[9] || excess < 10'd16)
                cycles <= {2'b00, fine};
            else if (excess < 10'd48)
                cycles <= {2'b01, fine};
            else
                cycles <= {2'b10, fine};
        end
    end
endmodule

module capstrobe_sequencer #(
    parameter int BIAS_CYCLES   = 100,
    parameter int SETTLE_CYCLES = 4,
    parameter int SEARCH_CYCLES = 64,
    parameter int GAIN_CYCLES   = 256,
    parameter int CAL_CODE      = 16,
    parameter int MIN_GAIN      = 8,
    parameter int LOOP_DELAY    = 8,
    parameter int LOCK_TIMEOUT  = 1024
) (
    input  logic        clk_ref,
    input  logic        rst_ref_n,

    // configuration, taken at each restart
    input  logic        restart,
    input  logic        enable,
    input  logic [3:0]  divide,
    input  logic        band_override,
    input  logic [3:0]  band_value,
    input  logic        trim_override,
    input  logic [4:0]  trim_value,

    // measurement and lock
    input  logic [5:0]  cycles,
    input  logic        locked,
    input  logic        lock_lost,

    // analog side
    output logic [3:0]  n_value,
    output logic [3:0]  band,
    output logic [4:0]  trim,
    output logic        hold,
    output logic        cal_up,
    output logic        cal_dn,
    output logic        loop_en,
    output logic        inj_en,
    output logic        win_rst,
    output logic        close,
    output logic        counter_rst_n,

    // status
    output logic [3:0]  state_code,
    output logic        cal_fail,
    output logic        closing,
    output logic [11:0] gain_count
);
    typedef enum logic [3:0] {
        OFF         = 4'd0,
        BIAS        = 4'd1,
        SEARCH      = 4'd2,
        GAIN_FIRST  = 4'd3,
        GAIN_PULSE  = 4'd4,
        GAIN_SECOND = 4'd5,
        TRIM        = 4'd6,
        PRESET      = 4'd7,
        CLOSE       = 4'd8,
        SETTLE      = 4'd9,
        TRACK       = 4'd10,
        FAIL        = 4'd11
    } state_t;

    state_t state;

    // Configuration in force
    logic [3:0] divide_q;
    logic       band_override_q, trim_override_q;
    logic [3:0] band_value_q;
    logic [4:0] trim_value_q;

    // Measurement
    logic [10:0] timer;
    logic [14:0] total;
    logic [8:0]  length;
    logic [14:0] sum;
    logic        measured;

    // sum includes this cycle, so it is the whole count on the last one
    assign sum      = total + 15'(cycles);
    assign measured = timer == 11'(SETTLE_CYCLES) + 11'(length) - 11'd1;

    // Band search
    logic [3:0]  trial, next_trial, search_bit;
    logic [2:0]  step;
    logic        fast, have_fast, have_slow;
    logic [11:0] fast_count, slow_count;
    logic [11:0] target_search;
    logic [14:0] target_gain;

    assign target_search = 12'(divide_q) * 12'(SEARCH_CYCLES);
    assign target_gain   = 15'(divide_q) * 15'(GAIN_CYCLES);
    assign fast          = sum[14:12] == 3'd0 && sum[11:0] >= target_search;

    // Settle this bit of the code, then try the one below
    assign search_bit = 4'b1000 >> step;
    assign next_trial = (step > 3'd3) ? trial
                      : (trial & ~search_bit) | (fast ? search_bit : 4'd0) | (search_bit >> 1);

    // Gain calibration and trim
    logic [14:0] first_count;
    logic [14:0] error_size;
    logic        speed_up;
    logic        trim_start, trim_busy;
    logic [4:0]  trim_code;
    logic [3:0]  trim_pulses;
    logic [3:0]  pulses_left;
    logic        pulse_phase;

    capstrobe_trim #(.CAL_CODE(CAL_CODE)) trimmer (
        .clk(clk_ref), .rst_n(rst_ref_n), .start(trim_start), .gain(gain_count), .error(error_size),
        .speed_up(speed_up), .override(trim_override_q), .override_code(trim_value_q), .code(trim_code),
        .pulses(trim_pulses), .busy(trim_busy)
    );

    // Sequence
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            state           <= BIAS;
            divide_q        <= 4'd8;
            band_override_q <= 1'b0;
            band_value_q    <= 4'd8;
            trim_override_q <= 1'b0;
            trim_value_q    <= 5'(CAL_CODE);
            timer           <= '0;
            total           <= '0;
            length          <= 9'(SEARCH_CYCLES);
            trial           <= 4'd8;
            step            <= '0;
            have_fast       <= 1'b0;
            have_slow       <= 1'b0;
            fast_count      <= '0;
            slow_count      <= '0;
            first_count     <= '0;
            error_size      <= '0;
            speed_up        <= 1'b0;
            trim_start      <= 1'b0;
            pulses_left     <= '0;
            pulse_phase     <= 1'b0;
            gain_count      <= '0;
            cal_fail        <= 1'b0;
            n_value         <= 4'd8;
            band            <= 4'd8;
            trim            <= 5'(CAL_CODE);
            hold            <= 1'b1;
            cal_up          <= 1'b0;
            cal_dn          <= 1'b0;
            loop_en         <= 1'b0;
            inj_en          <= 1'b0;
            counter_rst_n   <= 1'b0;
        end else begin
            trim_start <= 1'b0;
            timer      <= timer + 11'd1;

            // Accumulate ring cycles once the pipeline has settled
            if (timer >= 11'(SETTLE_CYCLES))
                total <= total + 15'(cycles);

            if (restart || lock_lost) begin
                // Take the configuration and start again
                if (restart) begin
                    divide_q        <= divide;
                    band_override_q <= band_override;
                    band_value_q    <= band_value;
                    trim_override_q <= trim_override;
                    trim_value_q    <= trim_value;
                end
                state         <= state_t'((restart && !enable) ? OFF : BIAS);
                timer         <= '0;
                cal_fail      <= 1'b0;
                n_value       <= 4'd8;
                band          <= 4'd8;
                trim          <= 5'(CAL_CODE);
                hold          <= 1'b1;
                cal_up        <= 1'b0;
                cal_dn        <= 1'b0;
                loop_en       <= 1'b0;
                inj_en        <= 1'b0;
                counter_rst_n <= !(restart && !enable);
            end else begin
                case (state)
                    OFF: begin
                        counter_rst_n <= 1'b0;
                        timer         <= '0;
                    end

                    // Bias settles with the ring free and ctrl at the window middle
                    BIAS: begin
                        counter_rst_n <= 1'b1;
                        if (timer == 11'(BIAS_CYCLES - 1)) begin
                            timer     <= '0;
                            total     <= '0;
                            length    <= 9'(SEARCH_CYCLES);
                            step      <= '0;
                            have_fast <= 1'b0;
                            have_slow <= 1'b0;
                            if (band_override_q) begin
                                band   <= band_value_q;
                                length <= 9'(GAIN_CYCLES);
                                hold   <= 1'b0;
                                state  <= GAIN_FIRST;
                            end else begin
                                trial <= 4'd8;
                                band  <= 4'd8;
                                state <= SEARCH;
                            end
                        end
                    end

                    // Binary search for the band nearest the target at mid-window
                    SEARCH: if (step == 3'd5) begin
                        // Choose between the slowest fast band and the next slower one
                        timer  <= '0;
                        total  <= '0;
                        length <= 9'(GAIN_CYCLES);
                        if (!have_fast || (!have_slow && fast_count > target_search)) begin
                            cal_fail <= 1'b1;
                            state    <= FAIL;
                        end else begin
                            if (have_slow && target_search - slow_count < fast_count - target_search)
                                band <= trial + 4'd1;
                            else
                                band <= trial;
                            hold  <= 1'b0;
                            state <= GAIN_FIRST;
                        end
                    end else if (measured) begin
                        timer <= '0;
                        total <= '0;

                        // A band fast enough keeps its bit, since a higher code runs slower
                        if (fast) begin
                            have_fast  <= 1'b1;
                            fast_count <= sum[11:0];
                        end else begin
                            have_slow  <= 1'b1;
                            slow_count <= sum[11:0];
                        end

                        if (step == 3'd4 || (step == 3'd3 && (fast || have_fast))) begin
                            trial <= next_trial;
                            step  <= 3'd5;
                        end else begin
                            // Band 0 is the only band that the search may not have counted
                            trial <= next_trial;
                            band  <= next_trial;
                            step  <= step + 3'd1;
                        end
                    end

                    // Ring cycles before the calibration pulse
                    GAIN_FIRST: if (measured) begin
                        first_count <= sum;
                        timer       <= '0;
                        cal_up      <= 1'b1;
                        state       <= GAIN_PULSE;
                    end

                    // One pump pulse, then time for its SHARE
                    GAIN_PULSE: begin
                        cal_up <= 1'b0;
                        if (timer == 11'd3) begin
                            timer <= '0;
                            total <= '0;
                            state <= GAIN_SECOND;
                        end
                    end

                    // Ring cycles after it; the difference is 256 K
                    GAIN_SECOND: if (measured) begin
                        timer <= '0;
                        if (sum < first_count + 15'(MIN_GAIN)) begin
                            gain_count <= '0;
                            cal_fail   <= 1'b1;
                            state      <= FAIL;
                        end else begin
                            gain_count <= (sum - first_count > 15'hfff) ? 12'hfff : 12'(sum - first_count);
                            speed_up   <= target_gain > sum;
                            error_size <= (target_gain > sum) ? target_gain - sum : sum - target_gain;
                            trim_start <= 1'b1;
                            state      <= TRIM;
                        end
                    end

                    TRIM: if (!trim_start && !trim_busy) begin
                        trim        <= trim_code;
                        pulses_left <= trim_pulses;
                        pulse_phase <= 1'b0;
                        timer       <= '0;
                        state       <= PRESET;
                    end

                    // Preset pulses at the new trim, one every two reference cycles
                    PRESET: begin
                        pulse_phase <= !pulse_phase;
                        if (!pulse_phase && pulses_left != 0) begin
                            cal_up      <= speed_up;
                            cal_dn      <= !speed_up;
                            pulses_left <= pulses_left - 4'd1;
                            timer       <= '0;
                        end else begin
                            cal_up <= 1'b0;
                            cal_dn <= 1'b0;
                        end
                        if (pulses_left == 0 && timer == 11'd3) begin
                            counter_rst_n <= 1'b0;
                            n_value       <= divide_q;
                            state         <= CLOSE;
                        end
                    end

                    // close rose on the falling edge, so this edge restarts the ring. The counter
                    // lets its flops go on the ring's first clock fall after counter_rst_n rises, so
                    // the release may come any time from the stopped ring to the restart edge's
                    // fall; it leaves on this edge's clock-to-output delay.
                    CLOSE: begin
                        counter_rst_n <= 1'b1;
                        inj_en        <= 1'b1;
                        timer         <= '0;
                        state         <= SETTLE;
                    end

                    // The select counter's first frame after its reset is longer than N at N = 4 to 7, so
                    // the first windows open late and take the reference on its level. The compare
                    // waits until the frames are back in step, which the ring count cannot show.
                    SETTLE: if (timer == 11'(LOOP_DELAY - 1)) begin
                        loop_en <= 1'b1;
                        timer   <= '0;
                        state   <= TRACK;
                    end

                    TRACK: begin
                        if (locked)
                            timer <= '0;
                        else if (timer == 11'(LOCK_TIMEOUT - 1)) begin
                            loop_en       <= 1'b0;
                            inj_en        <= 1'b0;
                            hold          <= 1'b1;
                            n_value       <= 4'd8;
                            band          <= 4'd8;
                            trim          <= 5'(CAL_CODE);
                            timer         <= '0;
                            state         <= BIAS;
                        end
                    end

                    // The loop stays open until the next restart
                    FAIL: begin
                        timer <= '0;
                        hold  <= 1'b1;
                    end

                    default: state <= BIAS;
                endcase
            end
        end
    end

    // close and win_rst on the falling edge
    //
    // Raising close half a reference period after the CLOSE edge gives the ring that long to stop,
    // and brings the restart edge 5 ns after close, inside the edge mux's close timeout (8 to 15 ns).
    always_ff @(negedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            close   <= 1'b0;
            win_rst <= 1'b1;
        end else begin
            close   <= state == CLOSE;
            win_rst <= !(state == CLOSE || state == SETTLE || state == TRACK);
        end
    end

    assign state_code = state;
    assign closing    = state == CLOSE;
endmodule
