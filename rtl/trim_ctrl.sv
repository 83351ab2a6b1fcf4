`timescale 1ns/1ps

module trim_ctrl (
    input  logic       clk,
    input  logic       en,
    input  logic       bias_ok,
    input  logic       dec,
    output logic       run,
    output logic       cal,
    output logic       eq,
    output logic       strobe,
    output logic       half,
    output logic       preset,
    output logic       ready,
    output logic [5:0] trim
);

    // cycle numbers after the reset release
    localparam logic [4:0] BIAS_START    = 5'd1;
    localparam logic [4:0] SEARCH_START  = 5'd5;
    localparam logic [4:0] HALF_START    = 5'd17;
    localparam logic [4:0] RELEASE_START = 5'd18;
    localparam logic [4:0] READY_START   = 5'd28;

    logic       armed;
    logic [1:0] sync;
    logic       rst_n;
    logic [4:0] cycle;
    logic [4:0] next_cycle;
    logic       bit_start;
    logic       decide;
    logic       strobe_due;
    logic [5:0] trial;
    logic       eq_rise;
    logic       eq_fall;
    logic       strobe_arm;
    logic       strobe_cut;

    // reset synchroniser
    assign armed = en & bias_ok;

    always_ff @(posedge clk or negedge armed)
        if (!armed)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};

    assign rst_n = sync[1];

    // phase decode
    assign next_cycle = (cycle == READY_START) ? cycle : cycle + 5'd1;

    assign bit_start = next_cycle >= SEARCH_START && next_cycle < HALF_START
                       && next_cycle[0] == SEARCH_START[0];

    assign decide = next_cycle > SEARCH_START && next_cycle <= HALF_START
                    && next_cycle[0] == SEARCH_START[0];

    assign strobe_due = cycle > SEARCH_START && cycle < HALF_START
                        && cycle[0] != SEARCH_START[0];

    // sequence
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            cycle      <= '0;
            cal        <= 1'b0;
            half       <= 1'b0;
            preset     <= 1'b0;
            run        <= 1'b0;
            ready      <= 1'b0;
            eq_rise    <= 1'b0;
            strobe_cut <= 1'b0;
        end else begin
            cycle      <= next_cycle;
            cal        <= next_cycle >= BIAS_START && next_cycle < RELEASE_START;
            half       <= next_cycle >= HALF_START;
            preset     <= next_cycle == RELEASE_START;
            run        <= next_cycle > RELEASE_START;
            ready      <= next_cycle == READY_START;
            eq_rise    <= bit_start;
            strobe_cut <= strobe_arm;
        end

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            eq_fall    <= 1'b0;
            strobe_arm <= 1'b0;
        end else begin
            eq_fall    <= eq_rise;
            strobe_arm <= strobe_due;
        end

    // Each half-cycle pulse is a rising-edge flop cut by a falling-edge flop. The two inputs of
    // each gate never switch at the same edge, so the outputs cannot glitch.
    assign eq     = eq_rise & ~eq_fall;
    assign strobe = strobe_arm & ~strobe_cut;

    // successive approximation
    // dec is taken on the edge that ends the strobe, 500 ns after it rose; the latch keeps its
    // decision until the falling strobe reaches it.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            trim  <= 6'b100000;
            trial <= 6'b100000;
        end else if (decide) begin
            trim  <= (dec ? trim & ~trial : trim) | (trial >> 1);
            trial <= trial >> 1;
        end

endmodule
