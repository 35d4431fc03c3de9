// Row sequencer

module row_sequencer #(
    parameter int FAST_START_CLOCKS = 60,
    parameter int WAKE_CLOCKS = 150
) (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        enable,
    output logic        bias_enable,
    output logic        fast_start,
    output logic        ready,
    output logic        select,
    output logic        pixel_reset_b,
    output logic        auto_zero,
    output logic        ramp_reset,
    output logic        ramp_offset,
    output logic [15:0] unit_enable,
    output logic        offset_window,
    output logic        signal_window,
    output logic [9:0]  count,
    output logic        row_done
);

    // Row phases in clocks
    localparam int SELECT_END = 48;
    localparam int ZERO_END = SELECT_END + 32;
    localparam int RELEASE_END = ZERO_END + 4;
    localparam int OFFSET_END = RELEASE_END + 128;
    localparam int RESET_END = OFFSET_END + 48;
    localparam int ROW_CLOCKS = RESET_END + 768;
    localparam int KNEE_CLOCKS = 512;
    localparam int PIXEL_RESET_START = OFFSET_END + 8;
    localparam int PIXEL_RESET_END = PIXEL_RESET_START + 16;

    logic [7:0]  wake_count;
    logic [10:0] row_clock;
    logic        awake;

    // Count the wake-up before the first row
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            wake_count <= '0;
            awake <= 1'b0;
        end else if (!enable) begin
            wake_count <= '0;
            awake <= 1'b0;
        end else if (!awake) begin
            if (wake_count == 8'(WAKE_CLOCKS - 1)) awake <= 1'b1;
            wake_count <= wake_count + 8'd1;
        end
    end

    // Step through the row
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            row_clock <= '0;
        end else if (!awake) begin
            row_clock <= '0;
        end else if (row_clock == 11'(ROW_CLOCKS - 1)) begin
            row_clock <= '0;
        end else begin
            row_clock <= row_clock + 11'd1;
        end
    end

    // Decode the phase outputs into registers
    logic        in_offset, in_signal, in_coarse;
    logic [10:0] next_clock;

    always_comb begin
        next_clock = (!awake || row_clock == 11'(ROW_CLOCKS - 1)) ? 11'd0 : row_clock + 11'd1;
        in_offset = next_clock >= 11'(RELEASE_END) && next_clock < 11'(OFFSET_END);
        in_signal = next_clock >= 11'(RESET_END);
        in_coarse = next_clock >= 11'(RESET_END + KNEE_CLOCKS);
    end

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            bias_enable <= 1'b0;
            fast_start <= 1'b0;
            ready <= 1'b0;
            select <= 1'b0;
            pixel_reset_b <= 1'b1;
            auto_zero <= 1'b0;
            ramp_reset <= 1'b1;
            ramp_offset <= 1'b0;
            unit_enable <= '0;
            offset_window <= 1'b0;
            signal_window <= 1'b0;
            count <= '0;
            row_done <= 1'b0;
        end else begin
            bias_enable <= enable;
            fast_start <= enable && !awake && wake_count < 8'(FAST_START_CLOCKS);
            ready <= awake;

            // Hold the ramp at its reset level outside the conversions
            select <= awake;
            auto_zero <= awake && next_clock >= 11'(SELECT_END) && next_clock < 11'(ZERO_END);
            ramp_reset <= !(awake && (in_offset || in_signal
                                     || next_clock == 11'(RELEASE_END - 1)
                                     || next_clock == 11'(RESET_END - 1)));
            ramp_offset <= awake && (in_offset || in_signal);
            pixel_reset_b <= !(awake && next_clock >= 11'(PIXEL_RESET_START)
                               && next_clock < 11'(PIXEL_RESET_END));

            // Run eight units, then all sixteen after the knee
            unit_enable[7:0] <= {8{awake && (in_offset || in_signal)}};
            unit_enable[15:8] <= {8{awake && in_coarse}};

            offset_window <= awake && in_offset;
            signal_window <= awake && in_signal;
            if (awake && in_offset) count <= 10'(next_clock - 11'(RELEASE_END));
            else if (awake && in_signal) count <= 10'(next_clock - 11'(RESET_END));
            else count <= '0;
            row_done <= awake && next_clock == 11'(ROW_CLOCKS - 1);
        end
    end

endmodule
