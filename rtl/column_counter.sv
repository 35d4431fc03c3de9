// Column counter

module column_counter #(
    parameter int KNEE_COUNT = 512,
    parameter int PEDESTAL = 16
) (
    input  logic              clock,
    input  logic              reset_n,
    input  logic              compare,
    input  logic signed [4:0] knee,
    input  logic              offset_window,
    input  logic              signal_window,
    input  logic [9:0]        count,
    input  logic              row_done,
    output logic [9:0]        code,
    output logic              code_valid
);

    localparam int FULL_CODE = 1023;
    localparam int OFFSET_FULL = 128;

    logic [1:0] sync;
    logic       compare_sync;

    // Synchronise the comparator output
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) sync <= 2'b11;
        else sync <= {sync[0], compare};
    end
    assign compare_sync = sync[1];

    // Apply the two-slope count law: n below the switch, 2n - K - k above it
    logic signed [11:0] switch_count, doubled;
    logic        [10:0] law_value;

    always_comb begin
        switch_count = 12'(KNEE_COUNT) + 12'(knee);
        doubled = $signed({1'b0, count, 1'b0}) - switch_count;
        if ($signed({2'b00, count}) < switch_count) law_value = 11'(count);
        else law_value = 11'(doubled);
    end

    // Latch each conversion at its first low sample
    logic        offset_tripped, signal_tripped, signal_at_zero;
    logic [7:0]  offset_code;
    logic [10:0] signal_value;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            offset_tripped <= 1'b0;
            signal_tripped <= 1'b0;
            signal_at_zero <= 1'b0;
            offset_code <= 8'(OFFSET_FULL);
            signal_value <= '0;
        end else begin
            if (offset_window) begin
                if (count == 10'd0) begin
                    offset_tripped <= !compare_sync;
                    offset_code <= compare_sync ? 8'(OFFSET_FULL) : 8'd0;
                end else if (!offset_tripped && !compare_sync) begin
                    offset_tripped <= 1'b1;
                    offset_code <= 8'(count);
                end
            end
            if (signal_window) begin
                if (count == 10'd0) begin
                    signal_tripped <= !compare_sync;
                    signal_at_zero <= !compare_sync;
                    signal_value <= '0;
                end else if (!signal_tripped && !compare_sync) begin
                    signal_tripped <= 1'b1;
                    signal_value <= law_value;
                end
            end
        end
    end

    // Subtract the offset and add the pedestal
    logic signed [12:0] difference;

    assign difference = $signed({2'b00, signal_value}) - $signed({5'b0, offset_code})
                        + $signed(13'(PEDESTAL));

    // Clamp the code once the row is done
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            code <= '0;
            code_valid <= 1'b0;
        end else begin
            code_valid <= row_done;
            if (row_done) begin
                if (!signal_tripped) code <= 10'(FULL_CODE);
                else if (signal_at_zero || difference < 0) code <= '0;
                else if (difference > 13'sd1023) code <= 10'(FULL_CODE);
                else code <= 10'(difference);
            end
        end
    end

endmodule
