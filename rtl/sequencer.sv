`timescale 1ns / 1ps

// Row sequencer of the column readout. A cycle counter (100 cycles a row) and a row counter (16 rows a
// frame) advance on every clock edge, and each output is a flop loaded from a decode of the counters'
// next values, so every edge lands on its own clock edge and no output can glitch. While rst_n is low
// the column is held in reset with every row on the dump and ISO low, as between rows, and the counters
// are parked on the last cycle of the last row, so the first clock edge after release opens row 0 as any
// other row starts. CLAMP closes one cycle after RESET, once SFOUT is back near its reset level, so that
// the last row's swing never passes through the clamp level, and frame is high through all of row 0.
module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    output logic [15:0] row,
    output logic        reset,
    output logic        clamp,
    output logic        iso,
    output logic        discharge,
    output logic        sample,
    output logic        frame
);

    // Row timing in clock cycles
    localparam int unsigned CyclesPerRow = 100;
    localparam int unsigned ResetEnd     = 2;
    localparam int unsigned ClampStart   = 1;
    localparam int unsigned ClampEnd     = 3;
    localparam int unsigned RowEnd       = 83;
    localparam int unsigned SampleEnd    = 99;

    logic [6:0] cycle;
    logic [3:0] row_index;
    logic [6:0] next_cycle;
    logic [3:0] next_row_index;

    // Counters
    always_comb begin
        if (cycle == 7'(CyclesPerRow - 1)) begin
            next_cycle     = '0;
            next_row_index = row_index + 4'd1;
        end else begin
            next_cycle     = cycle + 7'd1;
            next_row_index = row_index;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle     <= 7'(CyclesPerRow - 1);
            row_index <= 4'd15;
        end else begin
            cycle     <= next_cycle;
            row_index <= next_row_index;
        end
    end

    // Registered outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            row       <= '0;
            reset     <= 1'b1;
            clamp     <= 1'b1;
            iso       <= 1'b0;
            discharge <= 1'b0;
            sample    <= 1'b1;
            frame     <= 1'b0;
        end else begin
            row       <= (next_cycle < 7'(RowEnd)) ? 16'(1) << next_row_index : '0;
            reset     <= next_cycle < 7'(ResetEnd);
            clamp     <= next_cycle >= 7'(ClampStart) && next_cycle < 7'(ClampEnd);
            iso       <= next_cycle < 7'(RowEnd);
            discharge <= next_cycle == 7'(RowEnd);
            sample    <= next_cycle >= 7'(RowEnd) && next_cycle < 7'(SampleEnd);
            frame     <= next_row_index == 4'd0;
        end
    end

endmodule
