// Convert bench logic

`timescale 1ns / 1ps

module convert_logic (
    input  logic [14:0] in_vector,
    output logic [30:0] out_vector
);

    logic              clock, reset_n, enable;
    logic signed [4:0] knee;
    logic [2:0]        trim_select;
    logic [3:0]        compare;

    assign {clock, reset_n, enable, knee, trim_select, compare} = in_vector;

    logic        bias_enable, fast_start, ready, select, pixel_reset_b;
    logic        preread_select, preread_reset;
    logic        auto_zero, ramp_reset, ramp_offset;
    logic [15:0] unit_enable;
    logic [2:0]  trim;
    logic        offset_window, signal_window, row_done;
    logic [9:0]  count;

    row_sequencer sequencer (
        .clock, .reset_n, .enable, .trim_select,
        .bias_enable, .fast_start, .ready, .select, .pixel_reset_b,
        .preread_select, .preread_reset,
        .auto_zero, .ramp_reset, .ramp_offset, .unit_enable, .trim,
        .offset_window, .signal_window, .count, .row_done
    );

    logic [9:0] code [4];
    logic [3:0] code_valid;

    for (genvar c = 0; c < 4; c++) begin : columns
        column_counter counter (
            .clock, .reset_n, .compare(compare[c]), .knee,
            .offset_window, .signal_window, .count, .row_done,
            .code(code[c]), .code_valid(code_valid[c])
        );
    end

    // Address two pixel rows in turn
    logic row;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) row <= 1'b0;
        else if (row_done) row <= !row;
    end

    // Hold every pixel in reset while the block sleeps, and apply the
    // sequencer's pre-read to both rows at once, as the row driver does
    logic [1:0] row_select, row_reset_b;

    assign row_select[0] = (select && row == 1'b0) || preread_select;
    assign row_select[1] = (select && row == 1'b1) || preread_select;
    assign row_reset_b[0] = bias_enable && !preread_reset && (row != 1'b0 || pixel_reset_b);
    assign row_reset_b[1] = bias_enable && !preread_reset && (row != 1'b1 || pixel_reset_b);

    // Shift the four codes out two bits a clock after each row
    logic [39:0] readout;
    logic [4:0]  readout_left;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            readout <= '0;
            readout_left <= '0;
        end else if (code_valid[0]) begin
            readout <= {code[0], code[1], code[2], code[3]};
            readout_left <= 5'd20;
        end else if (readout_left != 5'd0) begin
            readout <= {readout[37:0], 2'b0};
            readout_left <= readout_left - 5'd1;
        end
    end

    // Keep the vector within the 32 bits that the Icarus shim passes
    assign out_vector = {bias_enable, fast_start, row_select, row_reset_b,
                         auto_zero, ramp_reset, ramp_offset, unit_enable, trim,
                         readout[39:38], readout_left != 5'd0};

endmodule
