// capstrobe logic top level

module capstrobe_top (
    input  logic        reset_n,

    // analog side
    input  logic        clk_ref,
    input  logic        clk_div,
    input  logic [3:0]  gray,
    input  logic        late,
    input  logic        early,
    output logic [2:0]  n,
    output logic [3:0]  band,
    output logic [4:0]  trim,
    output logic        hold,
    output logic        cal_up,
    output logic        cal_dn,
    output logic        loop_en,
    output logic        inj_en,
    output logic        win_rst,
    output logic        close,
    output logic        rst_n,

    // status pins, driven from the clk_div domain
    output logic        locked,
    output logic        ref_lost,

    // APB
    input  logic        pclk,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr
);
    // Resets
    logic rst_ref_n, rst_div_n, rst_bus_n;

    capstrobe_reset_sync ref_reset (.clk(clk_ref), .rst_n(reset_n), .rst_sync_n(rst_ref_n));
    capstrobe_reset_sync div_reset (.clk(clk_div), .rst_n(reset_n), .rst_sync_n(rst_div_n));
    capstrobe_reset_sync bus_reset (.clk(pclk), .rst_n(reset_n), .rst_sync_n(rst_bus_n));

    // Registers
    logic        enable, band_override, trim_override, restart_toggle;
    logic [3:0]  divide, band_value;
    logic [4:0]  trim_value;
    logic        locked_bus, ref_lost_bus, cal_fail_bus, lock_lost_bus;
    logic [3:0]  state_bus, band_bus;
    logic [4:0]  trim_bus;
    logic [11:0] count_bus;

    capstrobe_regs regs (
        .pclk(pclk), .rst_n(rst_bus_n), .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr),
        .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .enable(enable), .divide(divide), .band_override(band_override), .band_value(band_value),
        .trim_override(trim_override), .trim_value(trim_value), .restart_toggle(restart_toggle),
        .locked(locked_bus), .ref_lost(ref_lost_bus), .cal_fail(cal_fail_bus), .lock_lost_toggle(lock_lost_bus),
        .state(state_bus), .band(band_bus), .trim(trim_bus), .gain_count(count_bus)
    );

    // Restart requests into the reference domain
    logic restart_ref, restart_last, restart;

    capstrobe_sync restart_sync (.clk(clk_ref), .rst_n(rst_ref_n), .d(restart_toggle), .q(restart_ref));

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n)
            restart_last <= 1'b0;
        else
            restart_last <= restart_ref;
    end

    // Sequencer
    logic [3:0]  n_value, state_code;
    logic [5:0]  cycles;
    logic [11:0] gain_count;
    logic        lock_ref, lock_lost, lost_toggle, ref_back;
    logic        loop_seq, inj_seq, counter_rst_n, cal_fail, closing;

    assign restart = (restart_ref != restart_last) || ref_back;

    capstrobe_sequencer sequencer (
        .clk_ref(clk_ref), .rst_ref_n(rst_ref_n), .restart(restart), .enable(enable), .divide(divide),
        .band_override(band_override), .band_value(band_value), .trim_override(trim_override),
        .trim_value(trim_value), .cycles(cycles), .locked(lock_ref), .lock_lost(lock_lost),
        .n_value(n_value), .band(band), .trim(trim), .hold(hold), .cal_up(cal_up), .cal_dn(cal_dn),
        .loop_en(loop_seq), .inj_en(inj_seq), .win_rst(win_rst), .close(close), .counter_rst_n(counter_rst_n),
        .state_code(state_code), .cal_fail(cal_fail), .closing(closing), .gain_count(gain_count)
    );

    capstrobe_cycles counter (
        .clk_ref(clk_ref), .rst_ref_n(rst_ref_n), .gray(gray), .divide(n_value), .clk_div(clk_div),
        .rst_div_n(rst_div_n), .cycles(cycles)
    );

    // Lock and reference watchdog
    capstrobe_lock lock (
        .clk_ref(clk_ref), .rst_ref_n(rst_ref_n), .enable(state_code == 4'd10), .closed(inj_seq), .late(late),
        .early(early), .cycles(cycles), .divide(n_value), .locked(lock_ref), .lost(lock_lost),
        .lost_toggle(lost_toggle), .ref_back(ref_back), .clk_div(clk_div), .rst_div_n(rst_div_n),
        .ref_lost(ref_lost), .locked_pin(locked)
    );

    // Status into the bus domain
    capstrobe_sync #(.WIDTH(2)) pin_sync (
        .clk(pclk), .rst_n(rst_bus_n), .d({locked, ref_lost}), .q({locked_bus, ref_lost_bus})
    );

    capstrobe_bus_sync #(.WIDTH(27)) status_sync (
        .clk(pclk), .rst_n(rst_bus_n), .d({cal_fail, lost_toggle, state_code, band, trim, gain_count}),
        .q({cal_fail_bus, lock_lost_bus, state_bus, band_bus, trim_bus, count_bus})
    );

    // Closure guard
    //
    // The select counter stays in reset from the CLOSE edge until the restart edge. When the
    // reference stops in between, clk_div stops too and the watchdog cannot run, so the reset is
    // let go after 64 pclk cycles.
    logic       closing_bus, guard;
    logic [5:0] guard_count;

    capstrobe_sync closing_sync (.clk(pclk), .rst_n(rst_bus_n), .d(closing), .q(closing_bus));

    always_ff @(posedge pclk or negedge rst_bus_n) begin
        if (!rst_bus_n) begin
            guard_count <= '0;
            guard       <= 1'b0;
        end else if (!closing_bus) begin
            guard_count <= '0;
            guard       <= 1'b0;
        end else if (guard_count == 6'd63) begin
            guard <= 1'b1;
        end else begin
            guard_count <= guard_count + 6'd1;
        end
    end

    // Outputs to the analog loop, masked while the reference is lost
    assign n       = n_value[2:0];
    assign loop_en = loop_seq && !ref_lost;
    assign inj_en  = inj_seq && !ref_lost;
    assign rst_n   = counter_rst_n || guard;
endmodule
