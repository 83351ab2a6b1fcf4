`timescale 1ns/1ps

module trim_ctrl_tb;

    localparam time PERIOD      = 1000;
    localparam time DECIDE_WAIT = 200;
    localparam time LATCH_CLEAR = 20;
    // rising edges from en to ready: two in the synchroniser, then 28
    localparam int  READY_EDGE  = 30;
    localparam int  LAST_EDGE   = 33;

    // span in tenths of a unit: corrections of -62 to 64 units, widened by half an LSB each side
    localparam int  SPAN_LOW    = -630;
    localparam int  SPAN_HIGH   = 650;
    localparam int  SWEEP_LOW   = -660;
    localparam int  SWEEP_HIGH  = 680;
    localparam int  SWEEP_STEP  = 2;

    logic       clk = 1'b0;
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

    int  offset = 0;
    int  passed = 0;
    int  failed = 0;
    int  unknown_outputs = 0;
    int  violations = 0;
    int  strobes = 0;
    bit  watching = 1'b0;
    bit  integrating = 1'b0;
    time eq_fell;
    time strobe_rose;
    logic [5:0] held;

    trim_ctrl dut (.*);

    // clock
    initial forever begin
        #(PERIOD / 2);
        if (clock_on)
            clk = ~clk;
    end

    // latch model
    // dec is unknown until the latch has had DECIDE_WAIT to regenerate, so an early read
    // poisons the code; the latch clears shortly after the strobe falls.
    always @(posedge strobe) begin
        dec = 1'bx;
        dec <= #(DECIDE_WAIT) 10 * (2 * int'(trim) - 63) > offset;
    end

    always @(negedge strobe)
        dec <= #(LATCH_CLEAR) 1'b0;

    // integration window
    always @(negedge eq)
        if (watching) begin
            integrating = 1'b1;
            eq_fell = $time;
            held = trim;
            if ((int'(held) & ((1 << (6 - strobes)) - 1)) != 1 << (5 - strobes))
                note_violation($sformatf("trial code %b at integration %0d", held, strobes));
        end

    always @(posedge eq)
        if (integrating)
            note_violation("eq rose during integration");

    always @(trim)
        if (integrating)
            note_violation($sformatf("code moved from %b to %b during integration", held, trim));
        else if (watching && strobes > 0 && $time - strobe_rose < DECIDE_WAIT)
            note_violation("code moved too soon after the strobe");

    always @(posedge strobe)
        if (watching) begin
            strobe_rose = $time;
            strobes++;
            if (!integrating)
                note_violation("strobe without an integration window");
            else if ($time - eq_fell < PERIOD)
                note_violation($sformatf("integration of %0d ns", $time - eq_fell));
            integrating = 1'b0;
        end

    always @(negedge strobe)
        if (watching && ($time - strobe_rose < 0.4 * PERIOD || $time - strobe_rose > 0.6 * PERIOD))
            note_violation($sformatf("strobe width %0d ns", $time - strobe_rose));

    // checks
    function automatic void check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %0t: %s (run cal eq strobe half preset ready %b, trim %b)", $time, what,
                     {run, cal, eq, strobe, half, preset, ready}, trim);
        end
    endfunction

    function automatic void note_violation(input string what);
        violations++;
        if (violations <= 5)
            $display("     %0t: %s", $time, what);
    endfunction

    // Icarus 13 misreads $isunknown on a mixed-width concatenation, so the xor reduction
    // stands in: it is x when any bit is x or z.
    function automatic bit outputs_unknown();
        return ^{run, cal, eq, strobe, half, preset, ready, trim} === 1'bx;
    endfunction

    function automatic bit outputs_reset();
        return {run, cal, eq, strobe, half, preset, ready} == 7'b0 && trim == 6'b100000;
    endfunction

    function automatic int residue(input int code);
        int correction;
        correction = 10 * (2 * code - 63 + 1);
        return offset > correction ? offset - correction : correction - offset;
    endfunction

    // expected outputs in cycle k after the reset release, first and second half of the cycle
    function automatic logic [6:0] expected(input int k, input bit second_half);
        logic cal_x, eq_x, strobe_x, half_x, preset_x, run_x, ready_x;
        cal_x    = k >= 1 && k <= 17;
        eq_x     = !second_half && k >= 5 && k <= 15 && k % 2 == 1;
        strobe_x = second_half && k >= 6 && k <= 16 && k % 2 == 0;
        half_x   = k >= 17;
        preset_x = k == 18;
        run_x    = k >= 19;
        ready_x  = k >= 28;
        return {run_x, cal_x, eq_x, strobe_x, half_x, preset_x, ready_x};
    endfunction

    // one enable: returns the edge on which ready rose, 0 if it never did
    task automatic sequence_run(output int ready_edge, output int sequence_errors);
        int k;
        ready_edge = 0;
        sequence_errors = 0;
        violations = 0;
        strobes = 0;
        integrating = 1'b0;
        watching = 1'b1;
        for (int edge_count = 1; edge_count <= LAST_EDGE; edge_count++) begin
            @(posedge clk);
            k = edge_count - 2;
            #(PERIOD / 4);
            if (outputs_unknown())
                unknown_outputs++;
            if (ready && ready_edge == 0)
                ready_edge = edge_count;
            if ({run, cal, eq, strobe, half, preset, ready} != expected(k, 1'b0))
                sequence_errors++;
            #(PERIOD / 2);
            if ({run, cal, eq, strobe, half, preset, ready} != expected(k, 1'b1))
                sequence_errors++;
        end
        watching = 1'b0;
    endtask

    task automatic start_clock();
        clock_on = 1'b1;
    endtask

    task automatic stop_clock();
        @(negedge clk);
        clock_on = 1'b0;
    endtask

    task automatic reset_block();
        en = 1'b0;
        bias_ok = 1'b0;
        #(3 * PERIOD);
    endtask

    task automatic enable_after_edge(input time phase);
        @(posedge clk);
        #(phase);
        en = 1'b1;
        bias_ok = 1'b1;
    endtask

    task automatic search(input int correction, output logic [5:0] code, output int ready_edge,
                          output int sequence_errors);
        reset_block();
        offset = correction;
        enable_after_edge(300);
        sequence_run(ready_edge, sequence_errors);
        code = trim;
    endtask

    // tests
    initial begin
        logic [5:0] code;
        logic [5:0] first_code;
        int ready_edge;
        int sequence_errors;
        bit stopped_ok;
        bit dropped_ok;

        $timeformat(-9, 0, " ns", 1);
        en = 1'b0;
        bias_ok = 1'b0;
        dec = 1'b0;
        start_clock();

        // reset state
        #(PERIOD / 10);
        check(!outputs_unknown() && outputs_reset(), "outputs at reset");
        @(posedge clk);
        #1;
        unknown_outputs += outputs_unknown();
        check(!outputs_unknown() && outputs_reset(), "outputs one clock into reset");

        // sweep of the needed correction
        for (int correction = SWEEP_LOW; correction <= SWEEP_HIGH; correction += SWEEP_STEP) begin
            search(correction, code, ready_edge, sequence_errors);
            if (correction >= SPAN_LOW && correction <= SPAN_HIGH)
                check(^code !== 1'bx && residue(code) <= 10,
                      $sformatf("correction %0d tenths: code %0d leaves %0d tenths", correction, code,
                                residue(code)));
            else
                check(code === (correction < 0 ? 6'd0 : 6'd63),
                      $sformatf("correction %0d tenths: code %0d off the rail", correction, code));
            check(ready_edge == READY_EDGE, $sformatf("ready on edge %0d", ready_edge));
            check(violations == 0 && strobes == 6, "integration windows and strobes");
            check(sequence_errors == 0, $sformatf("%0d phase samples wrong", sequence_errors));
        end

        // en phase against the clock
        reset_block();
        offset = 123;
        @(posedge clk);
        #(PERIOD / 2 + 10);
        en = 1'b1;
        bias_ok = 1'b1;
        sequence_run(ready_edge, sequence_errors);
        check(ready_edge == READY_EDGE && sequence_errors == 0, "enable just after the falling edge");

        // bias_ok after en
        reset_block();
        en = 1'b1;
        #(5 * PERIOD);
        check(outputs_reset(), "held in reset until bias_ok");
        @(posedge clk);
        #(300);
        bias_ok = 1'b1;
        sequence_run(ready_edge, sequence_errors);
        check(ready_edge == READY_EDGE && sequence_errors == 0, "sequence from a late bias_ok");

        // en falling in the middle of the search
        reset_block();
        offset = -200;
        enable_after_edge(300);
        repeat (9) @(posedge clk);
        #(PERIOD / 8);
        check(eq === 1'b1, "mid search before the enable falls");
        en = 1'b0;
        #1;
        check(outputs_reset(), "en low resets at once");

        // bias_ok loss with the clock stopped
        search(321, first_code, ready_edge, sequence_errors);
        check(ready && run && ready_edge == READY_EDGE, "ready before the clock stops");
        stop_clock();
        #(20 * PERIOD);
        stopped_ok = ready && run && !cal && !eq && !strobe && half && trim == first_code;
        check(stopped_ok, "ready, run, code and half held with the clock stopped");
        bias_ok = 1'b0;
        #1;
        dropped_ok = !ready && !run;
        check(dropped_ok, "bias_ok fall drops ready and run without a clock");
        check(!outputs_unknown() && outputs_reset(), "all outputs at reset without a clock");
        #(5 * PERIOD);
        bias_ok = 1'b1;
        #(5 * PERIOD);
        check(outputs_reset(), "no restart before the clock returns");

        // restart
        start_clock();
        sequence_run(ready_edge, sequence_errors);
        check(ready_edge == READY_EDGE && sequence_errors == 0, "sequence restarts when bias_ok returns");
        check(violations == 0 && strobes == 6, "restart search timing");
        check(trim == first_code, "restart finds the same code");

        check(unknown_outputs == 0, "outputs known after every clock edge");

        $display("failures = %0d", failed);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed > 0)
            $stop(0);
        $finish(0);
    end

endmodule
