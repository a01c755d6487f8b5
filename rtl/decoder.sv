// ring phase decoder

`timescale 1ns / 1ps

module decoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        range,
    input  logic [14:0] sa,
    input  logic [14:0] sb,
    output logic        range_sync,
    output logic [5:0]  code,
    output logic        valid
);

    localparam logic [14:0] ODD_BITS = 15'h2aaa;
    localparam logic [4:0]  HOLD_RESET = 5'd8;
    localparam logic [4:0]  HOLD_FAST = 5'd16;
    localparam logic [4:0]  HOLD_LOW_POWER = 5'd9;

    typedef struct packed {
        logic       first;
        logic [9:0] groups;
    } tally_t;

    // Flip the odd bits and count ones in groups of three. Alternate taps are
    // inverted, so this gives a Johnson code, whose popcount tolerates bubbles.
    function automatic tally_t tally(input logic [14:0] bits);
        logic [14:0] johnson;
        logic [9:0]  groups;
        johnson = bits ^ ODD_BITS;
        for (int g = 0; g < 5; g++)
            groups[2*g +: 2] = 2'(johnson[3*g]) + 2'(johnson[3*g+1]) + 2'(johnson[3*g+2]);
        return {johnson[0], groups};
    endfunction

    // Convert the count to a ring phase (0 to 29)
    function automatic logic [4:0] ring_phase(input tally_t counted);
        logic [9:0] groups;
        logic [4:0] ones;
        groups = counted.groups;
        ones = '0;
        for (int g = 0; g < 5; g++)
            ones = ones + 5'(groups[2*g +: 2]);
        if (counted.first)
            return ones;
        else if (ones == 5'd0)
            return 5'd0;
        else
            return 5'd30 - ones;
    endfunction

    // Count the forward step between two phases, modulo 30
    function automatic logic [4:0] phase_step(input logic [4:0] later, input logic [4:0] earlier);
        if (later >= earlier)
            return later - earlier;
        else
            return later + 5'd30 - earlier;
    endfunction

    logic [14:0] sample_a, sample_b;
    tally_t      counted_a, counted_b;
    logic [4:0]  phase_a, phase_b;
    logic [4:0]  previous_a, previous_b;
    logic        range_first, range_previous;
    logic [4:0]  hold;
    logic [4:0]  step_a, step_b;
    logic [5:0]  difference;
    logic        range_changed;

    // Capture the latches on the falling edge, half a clock after they decide
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sample_a <= '0;
            sample_b <= '0;
        end else begin
            sample_a <= sa;
            sample_b <= sb;
        end
    end

    // Start the count in the half clock before the rising edge. The group counts
    // are short enough for it, and they shorten the full-clock decode path.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            counted_a <= '0;
            counted_b <= '0;
        end else begin
            counted_a <= tally(sample_a);
            counted_b <= tally(sample_b);
        end
    end

    // Decode phases
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase_a <= '0;
            phase_b <= '0;
            previous_a <= '0;
            previous_b <= '0;
        end else begin
            phase_a <= ring_phase(counted_a);
            phase_b <= ring_phase(counted_b);
            previous_a <= phase_a;
            previous_b <= phase_b;
        end
    end

    // Subtract the phase steps
    assign step_a = phase_step(phase_a, previous_a);
    assign step_b = phase_step(phase_b, previous_b);
    assign difference = {1'b0, step_a} - {1'b0, step_b};

    // Synchronise range
    // range_sync drives the analog range switch, so the rings and the hold
    // below change on the same clock.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            range_first <= 1'b0;
            range_sync <= 1'b0;
            range_previous <= 1'b0;
        end else begin
            range_first <= range;
            range_sync <= range_first;
            range_previous <= range_sync;
        end
    end

    assign range_changed = range_sync != range_previous;

    // Hold the output after reset and after a range change. Each hold lets the
    // rings settle and then clears the pipeline of phases taken while they moved.
    // The first valid code after a change to low power counts ring phase from
    // 5 clocks (200 ns) after the switch, and after a change to the fast range
    // from 12 clocks (60 ns), over twice the slowest settling measured there.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hold <= HOLD_RESET;
            code <= '0;
            valid <= 1'b0;
        end else if (range_changed) begin
            hold <= (range_sync ? HOLD_FAST : HOLD_LOW_POWER) - 5'd1;
            code <= '0;
            valid <= 1'b0;
        end else if (hold != 5'd0) begin
            hold <= hold - 5'd1;
            code <= '0;
            valid <= 1'b0;
        end else begin
            code <= difference;
            valid <= 1'b1;
        end
    end

endmodule
