// Trim sequencer testbench

`timescale 1ns / 1ps

module novica_trim_tb;

    localparam real ClockPeriod = 100.0;
    localparam int SettleClocks = 150;
    localparam int EqualizeClocks = 3;
    localparam int StrobeClocks = 2;
    localparam int BitClocks = 20;
    localparam int Bits = 6;
    localparam int SearchEnd = SettleClocks + Bits * BitClocks;
    localparam int DoneClock = SearchEnd + EqualizeClocks;
    localparam logic [5:0] ResetCode = 6'b100000;
    localparam real StepMv = 0.5;
    localparam int MaxReports = 20;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       bypass = 1'b0;
    logic       comp = 1'b0;
    logic       trim_en;
    logic       eq;
    logic       strobe;
    logic [5:0] code;
    logic       done;

    real offset_mv = 0.0;
    int  clocks = 0;
    int  failures = 0;
    int  runs = 0;

    novica_trim dut (.*);

    always #(ClockPeriod / 2.0) clk = ~clk;

    // Model the column as its offset plus 0.5 mV a code about code 32
    // The DAC must raise outp against outn as the code rises, since the logic clears a bit when comp is high.
    function automatic logic above(real offset, logic [5:0] trial);
        return offset + StepMv * (real'(trial) - 32.0) > 0.0;
    endfunction

    // Model the comparator, unknown for a clock after the strobe rises and then latched
    logic decision;

    always @(posedge strobe) begin
        decision = above(offset_mv, code);
        comp = 1'bx;
        #(ClockPeriod) comp = decision;
    end

    // Count rising edges since the release of rst_n
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            clocks <= 0;
        else
            clocks <= clocks + 1;

    task automatic fail(input string message);
        failures++;
        if (failures <= MaxReports)
            $display("FAIL at %0t, clock %0d: %s", $time, clocks, message);
        else if (failures == MaxReports + 1)
            $display("further failures are counted only");
    endtask

    task automatic expect_bit(input string name, input logic actual, input logic expected);
        if (actual !== expected)
            fail($sformatf("%s is %b, expected %b", name, actual, expected));
    endtask

    // Repeat the search for the bits above the one under test
    function automatic logic [5:0] reference_code(real offset, int decided_bits);
        logic [5:0] result = 6'd0;
        for (int bit_number = 0; bit_number < decided_bits; bit_number++) begin
            automatic logic [5:0] trial = result | (6'b100000 >> bit_number);
            if (!above(offset, trial))
                result = trial;
        end
        return result;
    endfunction

    // Compare every output with the sequence in the middle of each clock
    task automatic check_outputs();
        logic       want_trim_en, want_eq, want_strobe;
        logic [5:0] want_code;
        int         cycle, bit_number;

        if (!rst_n) begin
            want_trim_en = 1'b1;
            want_eq      = 1'b1;
            want_strobe  = 1'b0;
            want_code    = ResetCode;
        end else if (bypass) begin
            want_trim_en = clocks < SettleClocks;
            want_eq      = want_trim_en;
            want_strobe  = 1'b0;
            want_code    = ResetCode;
        end else if (clocks < SettleClocks) begin
            want_trim_en = 1'b1;
            want_eq      = 1'b1;
            want_strobe  = 1'b0;
            want_code    = ResetCode;
        end else if (clocks < SearchEnd) begin
            bit_number   = (clocks - SettleClocks) / BitClocks;
            cycle        = (clocks - SettleClocks) % BitClocks;
            want_trim_en = 1'b1;
            want_eq      = cycle < EqualizeClocks;
            want_strobe  = cycle >= BitClocks - StrobeClocks;
            want_code    = reference_code(offset_mv, bit_number) | (6'b100000 >> bit_number);
        end else begin
            want_trim_en = clocks < DoneClock;
            want_eq      = want_trim_en;
            want_strobe  = 1'b0;
            want_code    = reference_code(offset_mv, Bits);
        end

        expect_bit("trim_en", trim_en, want_trim_en);
        expect_bit("eq", eq, want_eq);
        expect_bit("strobe", strobe, want_strobe);
        expect_bit("done", done, ~want_trim_en);
        if (code !== want_code)
            fail($sformatf("code is %b, expected %b (offset %.3f mV)", code, want_code, offset_mv));
    endtask

    always @(negedge clk) check_outputs();

    // Assert rst_n between clock edges and check the outputs at once
    task automatic reset_now(input int clocks_held);
        #(ClockPeriod * 0.3);
        rst_n = 1'b0;
        #1 check_outputs();
        repeat (clocks_held) @(posedge clk);
        #(ClockPeriod * 0.3);
    endtask

    task automatic release_run(input real offset, input logic bypass_level, input int run_clocks);
        offset_mv = offset;
        bypass = bypass_level;
        rst_n = 1'b1;
        repeat (run_clocks) @(posedge clk);
        #(ClockPeriod * 0.3);
    endtask

    // Check the final code against the ideal one, clamped to the DAC's range
    task automatic check_final(input real offset);
        real ideal = 32.0 - offset / StepMv;
        if (ideal < 0.0) ideal = 0.0;
        if (ideal > 63.0) ideal = 63.0;
        if (done !== 1'b1)
            fail("done is not high at the end of the search");
        else if (real'(code) - ideal > 1.0 || ideal - real'(code) > 1.0)
            fail($sformatf("final code %0d is more than a step from %.2f (offset %.3f mV)",
                           code, ideal, offset));
        if (offset >= 16.0 && code !== 6'd0)
            fail($sformatf("code %0d at offset %.3f mV, expected to stop at 0", code, offset));
        if (offset <= -16.0 && code !== 6'd63)
            fail($sformatf("code %0d at offset %.3f mV, expected to stop at 63", code, offset));
        runs++;
    endtask

    task automatic trim(input real offset);
        reset_now(3);
        release_run(offset, 1'b0, DoneClock + 5);
        check_final(offset);
    endtask

    real edge_offsets[] = '{-40.0, -16.5, -16.0, -15.75, -15.5, -15.25, -0.25, -0.01, 0.0,
                            0.01, 0.25, 15.5, 15.75, 16.0, 16.25, 16.5, 40.0};

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // Run the search over the whole range and beyond
        $display("offset sweep from -20 to 20 mV");
        for (int step = -160; step <= 160; step++)
            trim(step * 0.125 + 0.03);
        $display("offsets at and beyond both ends");
        foreach (edge_offsets[index])
            trim(edge_offsets[index]);

        // Skip the search
        $display("bypass");
        reset_now(2);
        release_run(7.3, 1'b1, DoneClock + 100);
        if (code !== ResetCode || done !== 1'b1)
            fail($sformatf("bypass ends with code %b and done %b", code, done));

        // Restart in every phase of the sequence
        $display("restarts");
        reset_now(2);
        release_run(9.0, 1'b0, 77);
        reset_now(1);
        release_run(12.4, 1'b0, SettleClocks + BitClocks + 1);
        reset_now(1);
        release_run(-4.2, 1'b0, SettleClocks + 2 * BitClocks + 9);
        reset_now(4);
        release_run(3.1, 1'b0, SettleClocks + 3 * BitClocks + 18);
        reset_now(2);
        release_run(-11.0, 1'b0, SearchEnd + 1);
        reset_now(2);
        release_run(5.6, 1'b0, DoneClock + 5);
        check_final(5.6);
        reset_now(1);
        release_run(-2.7, 1'b0, DoneClock + 40);
        check_final(-2.7);

        // Toggle comp after the search, which must leave the code alone
        $display("comp moving after the search");
        repeat (20) @(negedge clk) comp = ~comp;
        check_final(-2.7);

        $display("%0d searches checked", runs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
