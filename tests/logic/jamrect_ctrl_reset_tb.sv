// jamrect controller reset test

`timescale 1ns / 1ps

module jamrect_ctrl_reset_tb;

    localparam time PERIOD = 1000;

    // Leave every input and every flop unknown until reset is asserted.
    logic clk, rst_n, en, force_mode, force_parallel, decision, abort, ready;
    logic parallel, hold_a, hold_b, strobe, guard_on, ldo_off, stages4;

    jamrect_ctrl dut (
        .clk, .rst_n, .en, .force_mode, .force_parallel, .decision, .abort, .ready,
        .parallel, .hold_a, .hold_b, .strobe, .guard_on, .ldo_off, .stages4
    );

    logic [6:0] unknown_mask = '0;
    int points = 0;

    function automatic logic [6:0] outputs();
        return {stages4, ldo_off, guard_on, strobe, hold_b, hold_a, parallel};
    endfunction

    // Mark every output bit that reads x or z.
    task automatic sample(input string where);
        logic [6:0] value;
        value = outputs();
        points++;
        for (int i = 0; i < 7; i++)
            if (value[i] === 1'bx || value[i] === 1'bz) unknown_mask[i] = 1'b1;
        $display("  %s: outputs %b", where, value);
    endtask

    initial begin
        $display("assert reset with the clock stopped");
        #100;
        rst_n = 1'b0;
        #10;
        sample("reset, no clock");

        $display("run the clock in reset with unknown inputs");
        clk = 1'b0;
        repeat (8) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
        end
        sample("reset, clock running");

        $display("release reset with the inputs driven");
        {en, force_mode, force_parallel, decision, abort, ready} = 6'b100000;
        #(PERIOD / 4) rst_n = 1'b1;
        repeat (3) begin
            #(PERIOD / 4) clk = 1'b1;
            #(PERIOD / 4) sample("release");
            #(PERIOD / 4) clk = 1'b0;
            #(PERIOD / 4);
        end

        $display("unknown_outputs = %0d", $countones(unknown_mask));
        $finish;
    end

endmodule
