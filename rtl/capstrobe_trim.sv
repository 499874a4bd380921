// Pump trim and preset from the measured gain

module capstrobe_trim #(
    parameter int CAL_CODE   = 16,
    parameter int FIRST_CODE = 4,
    parameter int LAST_CODE  = 31,
    // 256 * K at the calibrated target K = 0.23, as a fraction. The loop's own K comes out
    // 1.3 to 1.6 times higher, because a compare's small-signal charge per ps exceeds the
    // long calibration pulse's and the ring's gain falls above mid-window.
    parameter int GAIN_NUM   = 294,
    parameter int GAIN_DEN   = 5,
    parameter int MAX_PULSES = 15,
    // The preset leaves the ring at least FAST_NUM / FAST_DEN of a pulse step fast of its target
    parameter int FAST_NUM   = 1,
    parameter int FAST_DEN   = 4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [11:0] gain,
    input  logic [14:0] error,
    input  logic        speed_up,
    input  logic        override,
    input  logic [4:0]  override_code,
    output logic [4:0]  code,
    output logic [3:0]  pulses,
    output logic        busy
);
    localparam logic [23:0] GOAL = 24'(GAIN_NUM * CAL_CODE);

    typedef enum logic [1:0] {IDLE, CODES, PULSES} phase_t;
    phase_t phase;

    logic [4:0]  candidate;
    logic [3:0]  count;
    logic [23:0] product, step, best_product, best_miss;
    logic [23:0] scaled, miss, target, pulse_miss;
    logic [28:0] reach, aim;
    logic        allowed, early, have_early;

    // Distance of this code from the target gain
    assign scaled  = product * 24'(GAIN_DEN);
    assign miss    = (scaled > GOAL) ? scaled - GOAL : GOAL - scaled;
    assign allowed = override ? (candidate == override_code)
                              : (candidate >= 5'(FIRST_CODE) && candidate <= 5'(LAST_CODE));

    // Distance of this pulse count from the frequency error
    assign target     = 24'(error) * 24'(CAL_CODE);
    assign pulse_miss = (step > target) ? step - target : target - step;

    // A count that leaves the ring fast of its target by a margin: the error plus FAST_NUM /
    // FAST_DEN of a step when speeding up, the error less that much when slowing down. The
    // reference gate is level-sensitive, so a ring left late by more than the window's lead
    // over fb (about 0.3 ns at ss) meets a reference already high and its compare reads only
    // tens of ps, while a ring left early is compared in full. The margin is for the pulses'
    // gain, which falls above mid-window where the count measured it; at N = 4 a whole step
    // and the margin stay inside the 0.8 ns late reference that the edge mux takes.
    assign reach = 29'(step) * 29'(FAST_DEN);
    assign aim   = 29'(target) * 29'(FAST_DEN);
    // A ring already fast by less than the margin takes no pulse, since every pulse down
    // would leave it slower.
    assign early = speed_up ? (reach >= aim + 29'(best_product) * 29'(FAST_NUM))
                            : (count == '0 || reach + 29'(best_product) * 29'(FAST_NUM) <= aim);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= IDLE;
            candidate    <= '0;
            count        <= '0;
            product      <= '0;
            step         <= '0;
            best_product <= '0;
            best_miss    <= '1;
            code         <= 5'(CAL_CODE);
            pulses       <= '0;
            have_early   <= 1'b0;
        end else begin
            case (phase)
                IDLE: if (start) begin
                    phase     <= CODES;
                    candidate <= '0;
                    product   <= '0;
                    best_miss <= '1;
                end

                // Walk every code, keeping the one nearest the target gain
                CODES: begin
                    if (allowed && miss < best_miss) begin
                        best_miss    <= miss;
                        best_product <= product;
                        code         <= candidate;
                    end
                    product   <= product + 24'(gain);
                    candidate <= candidate + 5'd1;
                    if (candidate == 5'd31) begin
                        phase     <= PULSES;
                        count     <= '0;
                        step      <= '0;
                        best_miss <= '1;
                        have_early <= 1'b0;
                    end
                end

                // Walk the pulse counts, each one step of gain at the chosen code, for the
                // nearest that leaves the ring early; the most pulses if none does
                PULSES: begin
                    if (early && pulse_miss < best_miss) begin
                        best_miss  <= pulse_miss;
                        pulses     <= count;
                        have_early <= 1'b1;
                    end else if (!have_early && !early && count == 4'(MAX_PULSES))
                        pulses <= count;
                    step  <= step + best_product;
                    count <= count + 4'd1;
                    if (count == 4'(MAX_PULSES))
                        phase <= IDLE;
                end

                default: phase <= IDLE;
            endcase
        end
    end

    assign busy = phase != IDLE;
endmodule
