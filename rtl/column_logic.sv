// Column logic

module column_logic #(
    parameter int COLUMNS = 64
) (
    input  logic               clock,
    input  logic               reset_n,
    input  logic               enable,
    input  logic [2:0]         trim_select,
    input  logic signed [4:0]  knee,
    input  logic [COLUMNS-1:0] compare,
    output logic               bias_enable,
    output logic               fast_start,
    output logic               ready,
    output logic               select,
    output logic               pixel_reset_b,
    output logic               preread_select,
    output logic               preread_reset,
    output logic               auto_zero,
    output logic               ramp_reset,
    output logic               ramp_offset,
    output logic [15:0]        unit_enable,
    output logic [2:0]         trim,
    output logic [9:0]         readout_code,
    output logic               readout_valid,
    output logic               readout_first
);

    localparam int COLUMN_BITS = $clog2(COLUMNS);

    logic       offset_window, signal_window, row_done;
    logic [9:0] count;

    // Row sequencer
    row_sequencer sequencer (
        .clock, .reset_n, .enable, .trim_select,
        .bias_enable, .fast_start, .ready, .select, .pixel_reset_b,
        .preread_select, .preread_reset,
        .auto_zero, .ramp_reset, .ramp_offset, .unit_enable, .trim,
        .offset_window, .signal_window, .count, .row_done
    );

    // Column counters
    logic [9:0]         code [COLUMNS];
    logic [COLUMNS-1:0] code_valid;

    for (genvar c = 0; c < COLUMNS; c++) begin : columns
        column_counter counter (
            .clock, .reset_n, .compare(compare[c]), .knee,
            .offset_window, .signal_window, .count, .row_done,
            .code(code[c]), .code_valid(code_valid[c])
        );
    end

    // Read the codes out on a column-addressed bus, column 0 first, one a
    // clock; each column holds its code until the next row is done, so the
    // readout has the whole row's 1060 clocks.
    logic [COLUMN_BITS-1:0] readout_column;
    logic                   readout_busy;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            readout_column <= '0;
            readout_busy <= 1'b0;
        end else if (code_valid[0]) begin
            readout_column <= '0;
            readout_busy <= 1'b1;
        end else if (readout_busy) begin
            readout_column <= readout_column + 1'b1;
            if (readout_column == COLUMN_BITS'(COLUMNS - 1)) readout_busy <= 1'b0;
        end
    end

    // Register the bus
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            readout_code <= '0;
            readout_valid <= 1'b0;
            readout_first <= 1'b0;
        end else begin
            readout_code <= readout_busy ? code[readout_column] : '0;
            readout_valid <= readout_busy;
            readout_first <= readout_busy && readout_column == '0;
        end
    end

endmodule
