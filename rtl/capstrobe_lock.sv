// Lock and reference detection

module capstrobe_lock #(
    parameter int LOCK_CYCLES  = 64,
    parameter int LOSE_FLAGS   = 4,
    parameter int FORGIVE      = 16,
    parameter int QUIET_CLOSED = 3,
    parameter int QUIET_OPEN   = 5
) (
    // reference domain
    input  logic       clk_ref,
    input  logic       rst_ref_n,
    input  logic       enable,
    input  logic       closed,
    input  logic       late,
    input  logic       early,
    input  logic [5:0] cycles,
    input  logic [3:0] divide,
    output logic       locked,
    output logic       lost,
    output logic       lost_toggle,
    output logic       ref_back,

    // divider domain
    input  logic       clk_div,
    input  logic       rst_div_n,
    output logic       ref_lost,
    output logic       locked_pin
);
    // Compare flags
    logic late_sync, early_sync;
    logic good;

    capstrobe_sync #(.WIDTH(2)) flag_sync (
        .clk(clk_ref), .rst_n(rst_ref_n), .d({late, early}), .q({late_sync, early_sync})
    );

    assign good = !late_sync && !early_sync && (cycles == {2'b00, divide});

    // The reference-domain edge that acknowledges a lost reference
    logic lost_req, lost_req_ref, lost_ack;
    logic ref_found;

    assign ref_found = lost_req_ref != lost_ack;

    // Count clean and flagged cycles
    //
    // A lock held while clk_ref was stopped is stale, so it clears on the edge that acknowledges
    // the loss, and crosses into the divider domain with the acknowledge rather than after it.
    logic [6:0] clean_run;
    logic [2:0] flagged;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            locked      <= 1'b0;
            lost        <= 1'b0;
            lost_toggle <= 1'b0;
            clean_run   <= '0;
            flagged     <= '0;
        end else begin
            lost <= 1'b0;
            if (!enable || ref_found) begin
                locked    <= 1'b0;
                clean_run <= '0;
                flagged   <= '0;
            end else if (good) begin
                if (clean_run != 7'h7f)
                    clean_run <= clean_run + 7'd1;
                if (!locked && clean_run == 7'(LOCK_CYCLES - 1)) begin
                    locked  <= 1'b1;
                    flagged <= '0;
                end
                if (locked && clean_run == 7'(FORGIVE - 1))
                    flagged <= '0;
            end else begin
                clean_run <= '0;
                if (locked) begin
                    if (flagged == 3'(LOSE_FLAGS - 1)) begin
                        locked      <= 1'b0;
                        lost        <= 1'b1;
                        lost_toggle <= ~lost_toggle;
                        flagged     <= '0;
                    end else begin
                        flagged <= flagged + 3'd1;
                    end
                end
            end
        end
    end

    // Reference edge count for the watchdog
    logic [2:0] ref_count, ref_gray;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            ref_count <= '0;
            ref_gray  <= '0;
        end else begin
            ref_count <= ref_count + 3'd1;
            ref_gray  <= (ref_count + 3'd1) ^ ((ref_count + 3'd1) >> 1);
        end
    end

    // Watchdog in the divider domain
    //
    // clk_ref stops with the reference, so only the ring's own clock can notice. A Gray count of
    // reference edges, rather than a single toggle bit, keeps two edges between samples visible
    // when clk_div runs slower than the reference during the band search.
    logic [2:0] seen_gray, last_gray;
    logic [2:0] quiet;
    logic       closed_div, locked_div;
    logic       lost_ack_div;
    logic       seen;

    capstrobe_sync #(.WIDTH(3)) count_sync (.clk(clk_div), .rst_n(rst_div_n), .d(ref_gray), .q(seen_gray));
    capstrobe_sync #(.WIDTH(3)) state_sync (
        .clk(clk_div), .rst_n(rst_div_n), .d({closed, locked, lost_ack}), .q({closed_div, locked_div, lost_ack_div})
    );

    assign seen = seen_gray != last_gray;

    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            last_gray  <= '0;
            quiet      <= '0;
            ref_lost   <= 1'b0;
            lost_req   <= 1'b0;
            locked_pin <= 1'b0;
        end else begin
            last_gray <= seen_gray;
            if (seen)
                quiet <= '0;
            else if (quiet != 3'h7)
                quiet <= quiet + 3'd1;

            if (!ref_lost && !seen && quiet >= 3'(closed_div ? QUIET_CLOSED - 1 : QUIET_OPEN - 1)) begin
                ref_lost <= 1'b1;
                lost_req <= ~lost_req;
            end else if (ref_lost && seen && lost_ack_div == lost_req && !locked_div) begin
                // held until the stale lock has crossed, should its bit settle a cycle late
                ref_lost <= 1'b0;
            end

            locked_pin <= locked_div && !ref_lost;
        end
    end

    // Acknowledge in the reference domain, which restarts the sequence
    capstrobe_sync req_sync (.clk(clk_ref), .rst_n(rst_ref_n), .d(lost_req), .q(lost_req_ref));

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            lost_ack <= 1'b0;
            ref_back <= 1'b0;
        end else begin
            lost_ack <= lost_req_ref;
            ref_back <= ref_found;
        end
    end
endmodule
