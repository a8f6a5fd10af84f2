`timescale 1ns / 1ps

// Self-checking testbench of the row sequencer, with its reset test
module sequencer_tb;

    localparam realtime ClockPeriod = 25.0;
    localparam int CyclesPerRow = 100;
    localparam int RowsPerFrame = 16;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:0] row;
    logic        reset;
    logic        clamp;
    logic        iso;
    logic        discharge;
    logic        sample;
    logic        frame;

    sequencer dut (
        .clk(clk),
        .rst_n(rst_n),
        .row(row),
        .reset(reset),
        .clamp(clamp),
        .iso(iso),
        .discharge(discharge),
        .sample(sample),
        .frame(frame)
    );

    always #(ClockPeriod / 2) clk = ~clk;

    // Reference model
    // Each level is held until an event of the row timing moves it, so the model is a list of events by
    // cycle rather than a decode of the counters.
    logic [15:0] expected_row;
    logic        expected_reset;
    logic        expected_clamp;
    logic        expected_iso;
    logic        expected_discharge;
    logic        expected_sample;
    logic        expected_frame;

    bit running = 1'b0;
    int cycle;
    int row_index;

    task automatic enter_reset();
        expected_row       = '0;
        expected_reset     = 1'b1;
        expected_clamp     = 1'b1;
        expected_iso       = 1'b0;
        expected_discharge = 1'b0;
        expected_sample    = 1'b1;
        expected_frame     = 1'b0;
        running            = 1'b0;
    endtask

    // The first row after a release starts from the levels held between rows, so SAMPLE and CLAMP, which
    // the reset state holds high, fall at its cycle 0.
    task automatic advance();
        if (!running) begin
            running         = 1'b1;
            cycle           = 0;
            row_index       = 0;
            expected_sample = 1'b0;
        end else if (cycle == CyclesPerRow - 1) begin
            cycle     = 0;
            row_index = (row_index + 1) % RowsPerFrame;
        end else begin
            cycle++;
        end

        case (cycle)
            0: begin
                expected_row   = 16'b1 << row_index;
                expected_iso   = 1'b1;
                expected_reset = 1'b1;
                expected_clamp = 1'b0;
                expected_frame = row_index == 0;
            end
            1: expected_clamp = 1'b1;
            2: expected_reset = 1'b0;
            3: expected_clamp = 1'b0;
            83: begin
                expected_row       = '0;
                expected_iso       = 1'b0;
                expected_discharge = 1'b1;
                expected_sample    = 1'b1;
            end
            84: expected_discharge = 1'b0;
            99: expected_sample = 1'b0;
            default: ;
        endcase
    endtask

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            enter_reset();
        else
            advance();
    end

    // Comparison
    int failures = 0;
    int rows_checked = 0;
    int unknown_outputs = 0;
    int cycles_compared = 0;
    bit unknowns_armed = 1'b0;

    task automatic check_row();
        if (row !== expected_row) begin
            $display("mismatch at %0.1f ns: row expected %b, got %b", $realtime, expected_row, row);
            failures++;
        end
    endtask

    task automatic check_bit(input string name, input logic expected, input logic got);
        if (got !== expected) begin
            $display("mismatch at %0.1f ns: %s expected %b, got %b", $realtime, name, expected, got);
            failures++;
        end
    endtask

    task automatic compare_outputs();
        check_row();
        check_bit("reset", expected_reset, reset);
        check_bit("clamp", expected_clamp, clamp);
        check_bit("iso", expected_iso, iso);
        check_bit("discharge", expected_discharge, discharge);
        check_bit("sample", expected_sample, sample);
        check_bit("frame", expected_frame, frame);

        if (unknowns_armed)
            unknown_outputs += $countbits({row, reset, clamp, iso, discharge, sample, frame}, 1'bx, 1'bz);
    endtask

    // Unknowns count from the first clock edge after reset is first asserted
    initial begin
        wait (rst_n === 1'b0);
        @(posedge clk);
        unknowns_armed = 1'b1;
    end

    // Every cycle is compared half a period after its clock edge. A row counts as checked once all of its
    // cycles were compared with no reset between them.
    always @(negedge clk) begin
        compare_outputs();

        if (running) begin
            if (cycle == 0)
                cycles_compared = 0;
            cycles_compared++;
            if (cycle == CyclesPerRow - 1 && cycles_compared == CyclesPerRow)
                rows_checked++;
        end
    end

    // Reset stimulus
    // rst_n moves only between clock edges, so no edge of the clock races it. The reset state is compared
    // 1 ns after assertion, before any clock edge, because the reset is asynchronous.
    task automatic assert_reset(input realtime after_edge);
        #(after_edge);
        rst_n = 1'b0;
        #1;
        compare_outputs();
    endtask

    task automatic release_reset(input int edges_held);
        repeat (edges_held) @(posedge clk);
        @(negedge clk);
        #2;
        rst_n = 1'b1;
    endtask

    // Clock edges after a release that lead to cycle c of row r of frame f
    function automatic int edges_to(input int f, input int r, input int c);
        return f * RowsPerFrame * CyclesPerRow + r * CyclesPerRow + c + 1;
    endfunction

    initial begin
        // Start-up
        release_reset(4);

        // Two whole frames, then a reset during integration of row 5
        repeat (edges_to(2, 5, 40)) @(posedge clk);
        assert_reset(5.0);
        release_reset(3);

        // Reset in the sample window of row 3
        repeat (edges_to(0, 3, 90)) @(posedge clk);
        assert_reset(8.0);
        release_reset(2);

        // Reset while the column reset of row 7 is asserted, then one whole frame
        repeat (edges_to(0, 7, 1)) @(posedge clk);
        assert_reset(3.0);
        release_reset(5);
        repeat (edges_to(1, 0, 0) - 1) @(posedge clk);
        @(negedge clk);
        #1;

        $display("failures = %0d", failures);
        $display("rows_checked = %0d", rows_checked);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

    // Time-out
    initial begin
        #(10 * RowsPerFrame * CyclesPerRow * ClockPeriod);
        $fatal(1, "sequencer testbench timed out");
    end

endmodule
