// jamrect configuration controller

module jamrect_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic force_mode,
    input  logic force_parallel,
    input  logic decision,
    input  logic abort,
    input  logic ready,
    output logic parallel,
    output logic hold_a,
    output logic hold_b,
    output logic strobe,
    output logic guard_on,
    output logic ldo_off,
    output logic stages4
);

    localparam logic [5:0] LAST_CYCLE = 6'd63;
    localparam logic [5:0] STROBE_CYCLE = 6'd4;

    typedef enum logic [2:0] {
        REST,
        OFF,
        FORCED,
        JOIN,
        FRAME
    } mode_t;

    // reset synchroniser
    logic reset_meta, reset_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta   <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta   <= 1'b1;
            reset_sync_n <= reset_meta;
        end
    end

    // input synchronisers
    // These run from the raw reset so that they hold valid samples by the
    // time the state machine leaves reset.
    logic en_meta, force_meta, force_parallel_meta, ready_meta;
    logic en_sync, force_sync, force_parallel_sync, ready_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta             <= 1'b0;
            force_meta          <= 1'b0;
            force_parallel_meta <= 1'b0;
            ready_meta          <= 1'b0;
            en_sync             <= 1'b0;
            force_sync          <= 1'b0;
            force_parallel_sync <= 1'b0;
            ready_sync          <= 1'b0;
        end else begin
            en_meta             <= en;
            force_meta          <= force_mode;
            force_parallel_meta <= force_parallel;
            ready_meta          <= ready;
            en_sync             <= en_meta;
            force_sync          <= force_meta;
            force_parallel_sync <= force_parallel_meta;
            ready_sync          <= ready_meta;
        end
    end

    // Sample the decision on the falling edge, half a cycle after the strobe
    // rises, so that the configuration flop can take it at edge 5. The
    // comparator latch holds it, and 500 ns is ample settling for this stage.
    logic decision_meta;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) decision_meta <= 1'b0;
        else        decision_meta <= decision;
    end

    // trial abort flags
    // Each flag is a flop clocked by the abort of its own trial, so that the
    // outputs react to abort without the clock. Its one asynchronous input is
    // a registered clear that reset also asserts, because a flop with both an
    // asynchronous set and a reset does not map to the library.
    logic series_trial, parallel_trial;
    logic abort_series, abort_parallel, abort_clear, flag_clear, flag_clear_q;
    wire  set_abort_series   = abort & series_trial;
    wire  set_abort_parallel = abort & parallel_trial;
    wire  flag_reset_n       = ~flag_clear_q;

    always_ff @(posedge set_abort_series or negedge flag_reset_n) begin
        if (!flag_reset_n) abort_series <= 1'b0;
        else               abort_series <= 1'b1;
    end

    always_ff @(posedge set_abort_parallel or negedge flag_reset_n) begin
        if (!flag_reset_n) abort_parallel <= 1'b0;
        else               abort_parallel <= 1'b1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) flag_clear_q <= 1'b1;
        else        flag_clear_q <= flag_clear;
    end

    // Pass the flags to the state machine, and clear them one edge after it
    // has taken them, when its own outputs already match the forced ones.
    // FORCE clears them at once so that the forced state is not masked.
    logic series_meta, parallel_meta, series_seen, parallel_seen;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            series_meta   <= 1'b0;
            parallel_meta <= 1'b0;
            series_seen   <= 1'b0;
            parallel_seen <= 1'b0;
            abort_clear   <= 1'b0;
        end else begin
            series_meta   <= abort_series;
            parallel_meta <= abort_parallel;
            series_seen   <= series_meta;
            parallel_seen <= parallel_meta;
            abort_clear   <= series_seen | parallel_seen;
        end
    end

    // state machine
    mode_t      mode;
    logic [5:0] cycle;
    logic       chosen, trial_done;
    logic       parallel_q, hold_a_q, hold_b_q, strobe_q, guard_q, ldo_off_q;

    mode_t      mode_next;
    logic [5:0] cycle_next;
    logic       chosen_next, trial_done_next;
    logic       parallel_next, hold_a_next, hold_b_next, strobe_next, guard_next, ldo_off_next;
    logic       series_trial_next, parallel_trial_next;

    always_comb begin
        mode_next       = mode;
        cycle_next      = cycle;
        chosen_next     = chosen;
        trial_done_next = trial_done;

        // take an aborted trial once
        if ((series_seen | parallel_seen) & ~abort_clear) begin
            chosen_next     = series_seen;
            trial_done_next = 1'b1;
        end

        // pick the mode
        if (!en_sync) begin
            mode_next = OFF;
        end else if (force_sync) begin
            mode_next   = FORCED;
            chosen_next = force_parallel_sync;
        end else begin
            case (mode)
                REST, OFF, FORCED: mode_next = JOIN;
                JOIN: begin
                    if (ready_sync) begin
                        mode_next       = FRAME;
                        cycle_next      = '0;
                        trial_done_next = 1'b0;
                    end
                end
                default: begin
                    if (cycle == LAST_CYCLE) begin
                        cycle_next      = '0;
                        trial_done_next = 1'b0;
                    end else begin
                        cycle_next = cycle + 6'd1;
                    end

                    // keep the winner at edge 5
                    if (cycle == STROBE_CYCLE && !trial_done && !series_seen && !parallel_seen) begin
                        chosen_next     = ~decision_meta;
                        trial_done_next = 1'b1;
                    end
                end
            endcase
        end

        // decode the outputs of the next cycle
        parallel_next       = chosen_next;
        hold_a_next         = 1'b0;
        hold_b_next         = 1'b0;
        strobe_next         = 1'b0;
        guard_next          = 1'b0;
        ldo_off_next        = 1'b0;
        series_trial_next   = 1'b0;
        parallel_trial_next = 1'b0;

        case (mode_next)
            OFF: ldo_off_next = 1'b1;
            JOIN: guard_next = 1'b1;
            FORCED: begin
                hold_a_next = 1'b1;
                hold_b_next = 1'b1;
            end
            default: begin
                if (!trial_done_next && cycle_next <= STROBE_CYCLE) begin
                    guard_next = 1'b1;
                    if (cycle_next < 6'd2) begin
                        parallel_next     = 1'b0;
                        hold_b_next       = 1'b1;
                        series_trial_next = 1'b1;
                    end else begin
                        parallel_next       = 1'b1;
                        hold_a_next         = 1'b1;
                        parallel_trial_next = 1'b1;
                        strobe_next         = (cycle_next == STROBE_CYCLE);
                    end
                end
            end
        endcase
    end

    assign flag_clear = abort_clear | (mode_next == FORCED);

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            mode           <= REST;
            cycle          <= '0;
            chosen         <= 1'b0;
            trial_done     <= 1'b1;
            parallel_q     <= 1'b0;
            hold_a_q       <= 1'b1;
            hold_b_q       <= 1'b1;
            strobe_q       <= 1'b0;
            guard_q        <= 1'b0;
            ldo_off_q      <= 1'b0;
            series_trial   <= 1'b0;
            parallel_trial <= 1'b0;
        end else begin
            mode           <= mode_next;
            cycle          <= cycle_next;
            chosen         <= chosen_next;
            trial_done     <= trial_done_next;
            parallel_q     <= parallel_next;
            hold_a_q       <= hold_a_next;
            hold_b_q       <= hold_b_next;
            strobe_q       <= strobe_next;
            guard_q        <= guard_next;
            ldo_off_q      <= ldo_off_next;
            series_trial   <= series_trial_next;
            parallel_trial <= parallel_trial_next;
        end
    end

    // outputs
    // The abort flags reach the outputs without a clock: abort -> flag set -> rejoin and keep.
    wire aborted = abort_series | abort_parallel;

    assign parallel = abort_series | (parallel_q & ~abort_parallel);
    assign hold_a   = hold_a_q & ~aborted;
    assign hold_b   = hold_b_q & ~aborted;
    assign strobe   = strobe_q & ~aborted;
    assign guard_on = guard_q & ~aborted;
    assign ldo_off  = ldo_off_q;
    assign stages4  = ~parallel;

endmodule
