// APB register block

module capstrobe_regs (
    input  logic        pclk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // configuration toward the reference domain
    output logic        enable,
    output logic [3:0]  divide,
    output logic        band_override,
    output logic [3:0]  band_value,
    output logic        trim_override,
    output logic [4:0]  trim_value,
    output logic        restart_toggle,

    // status, already in the pclk domain
    input  logic        locked,
    input  logic        ref_lost,
    input  logic        cal_fail,
    input  logic        lock_lost_toggle,
    input  logic [3:0]  state,
    input  logic [3:0]  band,
    input  logic [4:0]  trim,
    input  logic [11:0] gain_count
);
    localparam logic [7:0] CTRL   = 8'h00;
    localparam logic [7:0] STATUS = 8'h04;
    localparam logic [7:0] BAND   = 8'h08;
    localparam logic [7:0] TRIM   = 8'h0c;
    localparam logic [7:0] COUNT  = 8'h10;

    logic write, bad_divide;
    logic lock_lost, ref_lost_flag, cal_fail_flag, bad_config;
    logic lock_lost_last, cal_fail_last;

    assign write      = psel && penable && pwrite;
    assign bad_divide = pwdata[7:4] < 4'd4 || pwdata[7:4] > 4'd8;
    assign pready     = 1'b1;
    assign pslverr    = write && paddr == CTRL && bad_divide;

    // Configuration and restart requests
    always_ff @(posedge pclk or negedge rst_n) begin
        if (!rst_n) begin
            enable         <= 1'b1;
            divide         <= 4'd8;
            band_override  <= 1'b0;
            band_value     <= 4'd8;
            trim_override  <= 1'b0;
            trim_value     <= 5'd16;
            restart_toggle <= 1'b0;
        end else if (write) begin
            case (paddr)
                CTRL: if (!bad_divide) begin
                    enable         <= pwdata[0];
                    divide         <= pwdata[7:4];
                    band_override  <= pwdata[9];
                    trim_override  <= pwdata[10];
                    restart_toggle <= ~restart_toggle;
                end
                BAND: begin
                    band_value     <= pwdata[3:0];
                    restart_toggle <= ~restart_toggle;
                end
                TRIM: begin
                    trim_value     <= pwdata[4:0];
                    restart_toggle <= ~restart_toggle;
                end
                default: ;
            endcase
        end
    end

    // Sticky flags, cleared by writing 1
    always_ff @(posedge pclk or negedge rst_n) begin
        if (!rst_n) begin
            lock_lost      <= 1'b0;
            ref_lost_flag  <= 1'b0;
            cal_fail_flag  <= 1'b0;
            bad_config     <= 1'b0;
            lock_lost_last <= 1'b0;
            cal_fail_last  <= 1'b0;
        end else begin
            lock_lost_last <= lock_lost_toggle;
            cal_fail_last  <= cal_fail;

            if (write && paddr == STATUS) begin
                if (pwdata[1]) lock_lost     <= 1'b0;
                if (pwdata[2]) ref_lost_flag <= 1'b0;
                if (pwdata[3]) cal_fail_flag <= 1'b0;
                if (pwdata[4]) bad_config    <= 1'b0;
            end

            if (lock_lost_toggle != lock_lost_last) lock_lost     <= 1'b1;
            if (ref_lost)                           ref_lost_flag <= 1'b1;
            if (cal_fail && !cal_fail_last)         cal_fail_flag <= 1'b1;
            if (write && paddr == CTRL && bad_divide) bad_config  <= 1'b1;
        end
    end

    // Read data
    always_comb begin
        prdata = '0;
        if (psel) begin
            case (paddr)
                CTRL:   prdata = {21'd0, trim_override, band_override, 1'b0, divide, 3'd0, enable};
                STATUS: prdata = {20'd0, state, 3'd0, bad_config, cal_fail_flag, ref_lost_flag, lock_lost, locked};
                BAND:   prdata = {28'd0, band_override ? band_value : band};
                TRIM:   prdata = {27'd0, trim_override ? trim_value : trim};
                COUNT:  prdata = {20'd0, gain_count};
                default: prdata = '0;
            endcase
        end
    end
endmodule
