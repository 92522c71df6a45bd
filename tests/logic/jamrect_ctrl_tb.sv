// jamrect controller testbench

`timescale 1ns / 1ps

module jamrect_ctrl_tb;

    localparam time PERIOD = 1000;
    int seed = 20261222;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b1;
    logic force_mode = 1'b0;
    logic force_parallel = 1'b0;
    logic decision = 1'b0;
    logic abort = 1'b0;
    logic ready = 1'b0;

    logic parallel, hold_a, hold_b, strobe, guard_on, ldo_off, stages4;

    jamrect_ctrl dut (
        .clk, .rst_n, .en, .force_mode, .force_parallel, .decision, .abort, .ready,
        .parallel, .hold_a, .hold_b, .strobe, .guard_on, .ldo_off, .stages4
    );

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;
    int checks = 0;

    // comparator stand-in
    // Half A wins when a_wins is set; the decision settles 50 ns into the
    // strobe and is held until the next one, like the output latch.
    logic a_wins = 1'b1;
    int strobes = 0;

    always @(posedge strobe) begin
        strobes++;
        #50 decision = a_wins;
    end

    // reference model
    typedef enum int {M_REST, M_OFF, M_FORCED, M_JOIN, M_FRAME} model_mode_t;

    model_mode_t m_mode = M_REST;
    int  m_cycle = 0;
    bit  m_chosen = 1'b0;
    bit  m_skipped = 1'b1;
    bit  m_rst_meta = 1'b0, m_rst_sync = 1'b0;
    bit  m_en_meta = 1'b0, m_en_sync = 1'b0;
    bit  m_force_meta = 1'b0, m_force_sync = 1'b0;
    bit  m_fpar_meta = 1'b0, m_fpar_sync = 1'b0;
    bit  m_ready_meta = 1'b0, m_ready_sync = 1'b0;

    function automatic bit in_trial();
        return m_mode == M_FRAME && !m_skipped && m_cycle <= 4;
    endfunction

    // Keep the side that was not on trial, skip the rest of the trials.
    int aborts_taken = 0;

    task automatic model_abort();
        if (in_trial()) begin
            aborts_taken++;
            m_chosen  = (m_cycle < 2);
            m_skipped = 1'b1;
        end
    endtask

    task automatic model_reset();
        m_mode = M_REST;
        m_cycle = 0;
        m_chosen = 1'b0;
        m_skipped = 1'b1;
        {m_rst_meta, m_rst_sync} = '0;
        {m_en_meta, m_en_sync, m_force_meta, m_force_sync} = '0;
        {m_fpar_meta, m_fpar_sync, m_ready_meta, m_ready_sync} = '0;
    endtask

    always @(negedge rst_n) model_reset();

    always @(posedge clk) begin
        if (rst_n) begin
            if (!m_rst_sync) begin
                m_mode = M_REST;
            end else if (!m_en_sync) begin
                m_mode = M_OFF;
            end else if (m_force_sync) begin
                m_mode = M_FORCED;
                m_chosen = m_fpar_sync;
            end else begin
                case (m_mode)
                    M_REST, M_OFF, M_FORCED: m_mode = M_JOIN;
                    M_JOIN: if (m_ready_sync) begin
                        m_mode = M_FRAME;
                        m_cycle = 0;
                        m_skipped = 1'b0;
                    end
                    M_FRAME: begin
                        if (m_cycle == 4 && !m_skipped) m_chosen = !decision;
                        m_cycle = (m_cycle + 1) % 64;
                        if (m_cycle == 0) m_skipped = 1'b0;
                    end
                endcase
            end

            m_rst_sync   = m_rst_meta;
            m_rst_meta   = 1'b1;
            m_en_sync    = m_en_meta;
            m_en_meta    = en;
            m_force_sync = m_force_meta;
            m_force_meta = force_mode;
            m_fpar_sync  = m_fpar_meta;
            m_fpar_meta  = force_parallel;
            m_ready_sync = m_ready_meta;
            m_ready_meta = ready;

            if (abort) model_abort();
        end
    end

    always @(posedge abort) model_abort();

    // Bit order: stages4 ldo_off guard_on strobe hold_b hold_a parallel.
    function automatic logic [6:0] model_outputs();
        bit p, ha, hb, s, g, off;
        p = m_chosen;
        {ha, hb, s, g, off} = '0;
        case (m_mode)
            M_REST, M_FORCED: {ha, hb} = 2'b11;
            M_OFF: off = 1'b1;
            M_JOIN: g = 1'b1;
            M_FRAME: if (in_trial()) begin
                g = 1'b1;
                if (m_cycle < 2) begin
                    p = 1'b0;
                    hb = 1'b1;
                end else begin
                    p = 1'b1;
                    ha = 1'b1;
                    s = (m_cycle == 4);
                end
            end
        endcase
        return {!p, off, g, s, hb, ha, p};
    endfunction

    function automatic logic [6:0] dut_outputs();
        return {stages4, ldo_off, guard_on, strobe, hold_b, hold_a, parallel};
    endfunction

    task automatic compare(input string where);
        logic [6:0] expected, seen;
        expected = model_outputs();
        seen = dut_outputs();
        checks++;
        if (seen !== expected) begin
            failures++;
            if (failures <= 20)
                $display("  mismatch at %0t ns (%s): dut %b, model %b, mode %s cycle %0d",
                         $time, where, seen, expected, m_mode.name(), m_cycle);
        end
    endtask

    // Compare after each edge and in mid-cycle, and just after every abort.
    always @(posedge clk) #100 compare("after edge");
    always @(negedge clk) #200 compare("mid cycle");
    always @(posedge abort) #10 compare("abort");
    always @(negedge rst_n) #10 compare("reset asserted");

    // direct expectations
    task automatic expect_outputs(input logic [6:0] expected, input string what);
        checks++;
        if (dut_outputs() !== expected) begin
            failures++;
            $display("  %s: dut %b, expected %b at %0t ns", what, dut_outputs(), expected, $time);
        end
    endtask

    // stimulus helpers
    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    // Wait for the next frame start, then for the given point of a cycle.
    task automatic to_frame_cycle(input int cycle, input time offset);
        wait (m_mode == M_FRAME && m_cycle == 63);
        @(posedge clk);
        repeat (cycle) @(posedge clk);
        #(offset);
    endtask

    task automatic pulse_abort(input time width);
        abort = 1'b1;
        #(width);
        abort = 1'b0;
    endtask

    task automatic apply_reset();
        @(negedge clk);
        rst_n = 1'b0;
        cycles(3);
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    // random phase
    function automatic int pick(input int low, input int high);
        return low + ($urandom(seed) % (high - low + 1));
    endfunction

    task automatic random_run(input int count);
        int r;
        repeat (count) begin
            @(negedge clk);
            #(pick(100, 300));
            r = pick(0, 999);
            a_wins = pick(0, 1);
            if (r < 60) pulse_abort(pick(20, 150));
            else if (r < (en ? 62 : 90)) en = ~en;
            else if (r < (force_mode ? 120 : 92)) force_mode = ~force_mode;
            else if (r < 130) force_parallel = ~force_parallel;
            else if (r < (ready ? 132 : 180)) ready = ~ready;
        end
    endtask

    initial begin
        int stages_seen;

        $display("reset and rest state");
        ready = 1'b0;
        #(PERIOD * 2.3);
        expect_outputs(7'b1000110, "rest state in reset");
        @(negedge clk);
        rst_n = 1'b1;
        cycles(2);
        #100;
        expect_outputs(7'b1000110, "rest state during release");

        $display("join waits for ready");
        cycles(10);
        #100;
        expect_outputs(7'b1010000, "join");

        $display("frame keeping series");
        a_wins = 1'b1;
        @(negedge clk);
        ready = 1'b1;
        wait (m_mode == M_FRAME);
        cycles(6);
        #100;
        expect_outputs(7'b1000000, "series kept");
        if (strobes != 1) begin
            failures++;
            $display("  expected one strobe, saw %0d", strobes);
        end

        $display("frame keeping parallel");
        a_wins = 1'b0;
        to_frame_cycle(10, 100);
        expect_outputs(7'b0000001, "parallel kept");

        $display("second parallel frame");
        to_frame_cycle(10, 100);
        expect_outputs(7'b0000001, "parallel kept again");

        $display("abort in the series trial");
        a_wins = 1'b1;
        to_frame_cycle(1, 300);
        pulse_abort(100);
        #10;
        expect_outputs(7'b0000001, "series trial aborted");
        cycles(8);
        #100;
        expect_outputs(7'b0000001, "parallel kept after abort");

        $display("abort in the parallel trial");
        a_wins = 1'b0;
        to_frame_cycle(2, 400);
        pulse_abort(100);
        #10;
        expect_outputs(7'b1000000, "parallel trial aborted");
        stages_seen = strobes;
        cycles(8);
        #100;
        expect_outputs(7'b1000000, "series kept after abort");
        if (strobes != stages_seen) begin
            failures++;
            $display("  strobe fired after an abort");
        end

        $display("abort in the strobe cycle");
        to_frame_cycle(4, 600);
        pulse_abort(50);
        cycles(8);
        #100;
        expect_outputs(7'b1000000, "series kept after strobe-cycle abort");

        $display("abort outside trials is ignored");
        a_wins = 1'b0;
        to_frame_cycle(20, 300);
        pulse_abort(100);
        cycles(2);
        #100;
        expect_outputs(7'b0000001, "idle abort ignored");

        $display("abort held across a trial start");
        a_wins = 1'b1;
        wait (m_mode == M_FRAME && m_cycle == 63);
        #800;
        abort = 1'b1;
        cycles(2);
        #300;
        abort = 1'b0;
        expect_outputs(7'b0000001, "held abort takes the series trial");

        $display("force parallel and series");
        @(negedge clk);
        force_mode = 1'b1;
        force_parallel = 1'b1;
        cycles(5);
        #100;
        expect_outputs(7'b0000111, "forced parallel");
        @(negedge clk);
        force_parallel = 1'b0;
        cycles(5);
        #100;
        expect_outputs(7'b1000110, "forced series");
        pulse_abort(100);
        cycles(2);
        @(negedge clk);
        force_parallel = 1'b1;
        ready = 1'b0;
        cycles(3);
        @(negedge clk);
        force_mode = 1'b0;
        cycles(5);
        #100;
        expect_outputs(7'b0010001, "join after force keeps the forced configuration");
        @(negedge clk);
        ready = 1'b1;

        $display("enable low");
        to_frame_cycle(3, 300);
        en = 1'b0;
        cycles(4);
        #100;
        expect_outputs({~m_chosen, 1'b1, 4'b0000, m_chosen}, "disabled");
        ready = 1'b0;
        cycles(70);
        @(negedge clk);
        en = 1'b1;
        cycles(5);
        #100;
        expect_outputs({~m_chosen, 5'b01000, m_chosen}, "join after enable");
        @(negedge clk);
        ready = 1'b1;

        $display("reset during a trial");
        to_frame_cycle(2, 300);
        rst_n = 1'b0;
        #10;
        expect_outputs(7'b1000110, "asynchronous reset");
        cycles(2);
        @(negedge clk);
        rst_n = 1'b1;

        $display("random sequence");
        random_run(20000);

        ready = 1'b1;
        en = 1'b1;
        force_mode = 1'b0;
        cycles(80);

        $display("%0d checks, %0d strobes, %0d aborts taken", checks, strobes, aborts_taken);
        $display("failures = %0d", failures);
        $finish;
    end

    // guard
    initial begin
        #(PERIOD * 40000);
        $display("timeout");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
