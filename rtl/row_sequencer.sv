// Row sequencer

module row_sequencer #(
    parameter int FAST_START_CLOCKS = 120,
    parameter int WAKE_CLOCKS = 150,
    parameter int PREREAD_START = 16,
    parameter int PREREAD_RESET_CLOCKS = 30
) (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        enable,
    input  logic [2:0]  trim_select,
    output logic        bias_enable,
    output logic        fast_start,
    output logic        ready,
    output logic        select,
    output logic        pixel_reset_b,
    output logic        preread_select,
    output logic        preread_reset,
    output logic        auto_zero,
    output logic        ramp_reset,
    output logic        ramp_offset,
    output logic [15:0] unit_enable,
    output logic [2:0]  trim,
    output logic        offset_window,
    output logic        signal_window,
    output logic [9:0]  count,
    output logic        row_done
);

    // Row phases in clocks
    localparam int SELECT_END = 48;
    localparam int ZERO_END = SELECT_END + 32;
    localparam int RELEASE_END = ZERO_END + 4;
    localparam int OFFSET_LEAD_END = RELEASE_END + 16;
    localparam int OFFSET_END = OFFSET_LEAD_END + 128;
    localparam int RESET_END = OFFSET_END + 48;
    localparam int SIGNAL_LEAD_END = RESET_END + 16;
    localparam int ROW_CLOCKS = SIGNAL_LEAD_END + 768;
    localparam int KNEE_CLOCKS = 512;

    // Open SWRESET two clocks after AZ, so the comparators are isolated first
    localparam int RAMP_RELEASE = ZERO_END + 2;
    localparam int PIXEL_RESET_START = OFFSET_END + 8;
    localparam int PIXEL_RESET_END = PIXEL_RESET_START + 16;
    localparam int MIDDLE_TRIM = 4;

    localparam int WAKE_BITS = $clog2(WAKE_CLOCKS + 1);

    logic [WAKE_BITS-1:0] wake_count;
    logic [10:0]          row_clock;
    logic                 awake;

    // Count the wake-up before the first row
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            wake_count <= '0;
            awake <= 1'b0;
        end else if (!enable) begin
            wake_count <= '0;
            awake <= 1'b0;
        end else if (!awake) begin
            if (wake_count == WAKE_BITS'(WAKE_CLOCKS - 1)) awake <= 1'b1;
            wake_count <= wake_count + 1'b1;
        end
    end

    // Step through the row
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) row_clock <= '0;
        else if (!awake || row_clock == 11'(ROW_CLOCKS - 1)) row_clock <= '0;
        else row_clock <= row_clock + 11'd1;
    end

    // Decode the next clock, so that every output is a register
    logic [10:0] next_clock;
    logic        next_offset, next_signal, next_coarse, next_reset, next_lifted;

    always_comb begin
        next_clock = (!awake || row_clock == 11'(ROW_CLOCKS - 1)) ? 11'd0 : row_clock + 11'd1;
        next_offset = next_clock >= 11'(OFFSET_LEAD_END) && next_clock < 11'(OFFSET_END);
        next_signal = next_clock >= 11'(SIGNAL_LEAD_END);
        next_coarse = next_clock >= 11'(SIGNAL_LEAD_END + KNEE_CLOCKS);
        next_reset = next_clock < 11'(RAMP_RELEASE)
                     || (next_clock >= 11'(OFFSET_END) && next_clock < 11'(RESET_END));
        next_lifted = (next_clock >= 11'(RELEASE_END) && next_clock < 11'(OFFSET_END))
                      || next_clock >= 11'(RESET_END + 1);
    end

    // Keep auto-zero closed from wake-up to the end of the first row's auto-zero
    // phase, because comparators left floating while the ramp starts flip together
    // and kick the shared vbn line.
    logic wake_zero;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) wake_zero <= 1'b0;
        else if (!awake) wake_zero <= enable;
        else if (next_clock == 11'(ZERO_END)) wake_zero <= 1'b0;
    end

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            bias_enable <= 1'b0;
            fast_start <= 1'b0;
            ready <= 1'b0;
            preread_select <= 1'b0;
            preread_reset <= 1'b0;
            select <= 1'b0;
            pixel_reset_b <= 1'b1;
            auto_zero <= 1'b0;
            ramp_reset <= 1'b1;
            ramp_offset <= 1'b0;
            unit_enable <= '0;
            trim <= 3'(MIDDLE_TRIM);
            offset_window <= 1'b0;
            signal_window <= 1'b0;
            count <= '0;
            row_done <= 1'b0;
        end else begin
            bias_enable <= enable;
            fast_start <= enable && !awake && wake_count < WAKE_BITS'(FAST_START_CLOCKS);
            ready <= awake;
            trim <= trim_select;

            // Pre-read every pixel row at once inside the wake-up count: the row
            // driver selects all rows from clock 16 until ready and resets them for
            // the first 30 of those clocks, because a pixel last reset while
            // deselected is lifted above VDD on its first select.
            preread_select <= enable && !awake && wake_count >= WAKE_BITS'(PREREAD_START);
            preread_reset <= enable && !awake && wake_count >= WAKE_BITS'(PREREAD_START)
                             && wake_count < WAKE_BITS'(PREREAD_START + PREREAD_RESET_CLOCKS);

            // Hold the ramp at its reset level while asleep and between conversions
            select <= awake;
            auto_zero <= (enable && !awake)
                         || (awake && (wake_zero || next_clock >= 11'(SELECT_END))
                             && next_clock < 11'(ZERO_END));
            ramp_reset <= !awake || next_reset;
            ramp_offset <= awake && next_lifted;
            pixel_reset_b <= !(awake && next_clock >= 11'(PIXEL_RESET_START)
                               && next_clock < 11'(PIXEL_RESET_END));

            // Run eight units, then all sixteen after the knee
            unit_enable[7:0] <= {8{awake && (next_offset || next_signal)}};
            unit_enable[15:8] <= {8{awake && next_coarse}};

            offset_window <= awake && next_offset;
            signal_window <= awake && next_signal;
            if (awake && next_offset) count <= 10'(next_clock - 11'(OFFSET_LEAD_END));
            else if (awake && next_signal) count <= 10'(next_clock - 11'(SIGNAL_LEAD_END));
            else count <= '0;

            // Flag the clock after the last count, so its sample is latched first
            row_done <= awake && row_clock == 11'(ROW_CLOCKS - 1);
        end
    end

endmodule
