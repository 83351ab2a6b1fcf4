`timescale 1ns/1ps

module trim_ctrl_reset_tb;

    localparam time PERIOD = 1000;
    localparam int  SEED   = 7;
    localparam int  DROPS  = 40;

    logic       clk;
    logic       clock_on = 1'b0;
    logic       en;
    logic       bias_ok;
    logic       dec;
    logic       run;
    logic       cal;
    logic       eq;
    logic       strobe;
    logic       half;
    logic       preset;
    logic       ready;
    logic [5:0] trim;

    int  seed = SEED;
    int  failed = 0;
    int  samples = 0;
    int  unknown_outputs = 0;
    bit  watching = 1'b0;

    trim_ctrl dut (.*);

    // clock, unknown until it first runs
    initial begin
        clk = 1'bx;
        forever begin
            #(PERIOD / 2);
            if (clock_on)
                clk = clk === 1'b1 ? 1'b0 : 1'b1;
        end
    end

    // latch output, random but known once the strobe has fallen
    always @(negedge strobe)
        dec <= #(20) 1'($urandom(seed));

    function automatic bit outputs_unknown();
        return ^{run, cal, eq, strobe, half, preset, ready, trim} === 1'bx;
    endfunction

    function automatic bit outputs_reset();
        return {run, cal, eq, strobe, half, preset, ready} === 7'b0 && trim === 6'b100000;
    endfunction

    // every output is sampled four times a clock period, between the edges, once the first reset
    // has acted
    initial begin
        #(PERIOD / 8);
        forever begin
            #(PERIOD / 4);
            if (watching) begin
                samples++;
                if (outputs_unknown()) begin
                    unknown_outputs++;
                    if (unknown_outputs <= 5)
                        $display("     %0t: unknown output (run cal eq strobe half preset ready %b, trim %b)",
                                 $time, {run, cal, eq, strobe, half, preset, ready}, trim);
                end
            end
        end
    end

    function automatic void check(input bit condition, input string what);
        if (!condition) begin
            failed++;
            if (failed <= 10)
                $display("FAIL %0t: %s (run cal eq strobe half preset ready %b, trim %b)", $time, what,
                         {run, cal, eq, strobe, half, preset, ready}, trim);
        end
    endfunction

    task automatic wait_random(input int most);
        #($urandom(seed) % most + 1);
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 1);

        // power-up: every register unknown, no clock, the latch output unknown
        en = 1'b0;
        bias_ok = 1'b0;
        dec = 1'bx;
        #1;
        check(outputs_reset(), "reset without a clock at power-up");
        watching = 1'b1;

        // clock starts while held in reset, dec still unknown
        #(3 * PERIOD);
        clock_on = 1'b1;
        #(5 * PERIOD);
        check(outputs_reset(), "held in reset with the clock running");

        // en without bias_ok, then a bias_ok glitch shorter than a clock period
        en = 1'b1;
        #(4 * PERIOD);
        check(outputs_reset(), "held in reset until bias_ok");
        bias_ok = 1'b1;
        #(PERIOD / 3);
        bias_ok = 1'b0;
        #1;
        check(outputs_reset(), "bias_ok glitch leaves the reset state");
        #(4 * PERIOD);

        // full sequences with en dropped at random phases
        dec = 1'b0;
        for (int drop = 0; drop < DROPS; drop++) begin
            bias_ok = 1'b1;
            en = 1'b1;
            wait_random(30 * PERIOD);
            if (drop % 2 == 0)
                en = 1'b0;
            else
                bias_ok = 1'b0;
            #1;
            check(outputs_reset(), $sformatf("reset at once on drop %0d", drop));
            wait_random(3 * PERIOD);
        end

        // reset with the clock stopped after ready
        en = 1'b1;
        bias_ok = 1'b1;
        #(32 * PERIOD);
        check(ready === 1'b1, "ready before the clock stops");
        @(negedge clk);
        clock_on = 1'b0;
        #(3 * PERIOD);
        en = 1'b0;
        #1;
        check(outputs_reset(), "reset with the clock stopped");
        #(5 * PERIOD);

        // clock stopped high
        clock_on = 1'b1;
        en = 1'b1;
        #(30 * PERIOD);
        @(posedge clk);
        clock_on = 1'b0;
        #(2 * PERIOD);
        en = 1'b0;
        #1;
        check(outputs_reset(), "reset with the clock stopped high");
        #(2 * PERIOD);

        watching = 1'b0;
        check(samples >= 1000, $sformatf("only %0d samples", samples));
        $display("failures = %0d", failed);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("%0d samples, %0d failed", samples, failed);
        if (failed > 0 || unknown_outputs > 0)
            $stop(0);
        $finish(0);
    end

endmodule
