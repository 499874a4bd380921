// Clock-domain crossing cells

// Two-flop synchroniser
module capstrobe_sync #(
    parameter int WIDTH = 1
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);
    logic [WIDTH-1:0] meta;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta <= '0;
            q    <= '0;
        end else begin
            meta <= d;
            q    <= meta;
        end
    end
endmodule

// Reset with asynchronous assertion and synchronised release
module capstrobe_reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic rst_sync_n
);
    logic meta;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta       <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            meta       <= 1'b1;
            rst_sync_n <= meta;
        end
    end
endmodule

// Slow multi-bit status into another domain
//
// The bus is taken only when two successive synchronised samples agree, so a word caught while
// the source changed is never shown.
module capstrobe_bus_sync #(
    parameter int WIDTH = 8
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);
    logic [WIDTH-1:0] synced, previous;

    capstrobe_sync #(.WIDTH(WIDTH)) sync (.clk(clk), .rst_n(rst_n), .d(d), .q(synced));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            previous <= '0;
            q        <= '0;
        end else begin
            previous <= synced;
            if (synced == previous)
                q <= synced;
        end
    end
endmodule
