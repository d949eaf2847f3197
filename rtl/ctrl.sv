`timescale 1ns/1ps

// Conversion sequencer of the single-slope converter. A start request
// releases power-down with auto-zero already on, so the top plates settle
// before the first sample, and after 16 wake cycles each conversion of 288 cycles
// samples the input while the first preamplifier is auto-zeroed, moves the
// bottom plate to the ramp and releases the ramp reset at cycle 28. The number
// of clock edges until the comparator first reads high, less DELAY, becomes the
// code, which is shown on data with a one-cycle ready pulse. Strobe k falls
// k + 0.5 cycles after the release and is read k + 1 edges after it, so with
// DELAY = 1 code c covers c - 0.5 to c + 0.5 LSB at the nominal slope.
// The ramp gate (rsel) holds the bottom plate on the reset ramp whenever the
// input gate (smp) is off, so the plate never floats.

module ctrl #(
    parameter int DELAY = 1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    output logic       pd,
    output logic       smp,
    output logic       az,
    output logic       rsel,
    output logic       en,
    output logic       rrst,
    output logic       ready,
    output logic [7:0] data
);

    localparam int WAKE_CYCLES  = 16;
    localparam int AZ_END       = 24;
    localparam int SAMPLE_END   = 25;
    localparam int STROBE_START = 26;
    localparam int RAMP_START   = 28;
    localparam int WINDOW_END   = 286;
    localparam int LAST_CYCLE   = 287;

    typedef enum logic [1:0] {
        SLEEP,
        WAKE,
        CONVERT
    } state_t;

    state_t     state;
    logic [8:0] cycle;
    logic [8:0] next_cycle;
    logic [9:0] excess;
    logic [7:0] code;
    logic [7:0] clamped;

    assign next_cycle = cycle + 9'd1;

    // Edges counted since the ramp release, less DELAY
    assign excess  = {1'b0, next_cycle} - 10'(RAMP_START + DELAY);
    assign clamped = excess[9] ? 8'd0 : (excess[8] ? 8'd255 : excess[7:0]);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= SLEEP;
            cycle <= '0;
            code  <= 8'd255;
            pd    <= 1'b1;
            smp   <= 1'b0;
            az    <= 1'b0;
            rsel  <= 1'b1;
            en    <= 1'b0;
            rrst  <= 1'b1;
            ready <= 1'b0;
            data  <= '0;
        end else begin
            ready <= 1'b0;

            case (state)
                SLEEP: begin
                    // az keeps the T-switches closed through wake, where pd closed them
                    // in sleep. Top plates left floating at vdd would be lifted above
                    // the supply by the first full-scale sample.
                    if (start) begin
                        state <= WAKE;
                        cycle <= '0;
                        pd    <= 1'b0;
                        az    <= 1'b1;
                    end
                end

                WAKE: begin
                    if (cycle == 9'(WAKE_CYCLES - 1)) begin
                        state <= CONVERT;
                        cycle <= '0;
                        code  <= 8'd255;
                        smp   <= 1'b1;
                        rsel  <= 1'b0;
                        rrst  <= 1'b1;
                    end else begin
                        cycle <= next_cycle;
                    end
                end

                CONVERT: begin
                    if (cycle == 9'(LAST_CYCLE)) begin
                        cycle <= '0;
                        if (start) begin
                            code <= 8'd255;
                            smp  <= 1'b1;
                            rsel <= 1'b0;
                            az   <= 1'b1;
                            rrst <= 1'b1;
                        end else begin
                            state <= SLEEP;
                            pd    <= 1'b1;
                        end
                    end else begin
                        cycle <= next_cycle;

                        if (next_cycle == 9'(AZ_END))
                            az <= 1'b0;
                        // The sampler turns the input gate off only once
                        // the ramp gate conducts (make before break).
                        if (next_cycle == 9'(SAMPLE_END)) begin
                            smp  <= 1'b0;
                            rsel <= 1'b1;
                        end
                        if (next_cycle == 9'(STROBE_START))
                            en <= 1'b1;
                        if (next_cycle == 9'(RAMP_START))
                            rrst <= 1'b0;

                        // A low rrst marks the counting window, so the
                        // first high cmp after the release ends the count.
                        // The strobes stop with the capture, so cmp stays high
                        // until the next conversion's first strobe clears it.
                        if (next_cycle <= 9'(WINDOW_END) && !rrst && cmp) begin
                            code <= clamped;
                            rrst <= 1'b1;
                            en   <= 1'b0;
                        end

                        if (next_cycle == 9'(LAST_CYCLE)) begin
                            en    <= 1'b0;
                            rrst  <= 1'b1;
                            ready <= 1'b1;
                            data  <= code;
                        end
                    end
                end

                default: state <= SLEEP;
            endcase
        end
    end

endmodule
