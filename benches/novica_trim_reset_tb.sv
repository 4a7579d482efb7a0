// Trim sequencer reset test

`timescale 1ns / 1ps

module novica_trim_reset_tb;

    localparam real ClockPeriod = 100.0;
    localparam int SequenceClocks = 300;
    localparam int MidSearchClocks = 200;
    localparam int MaxReports = 20;

    // Every input starts unknown
    logic       clk;
    logic       rst_n;
    logic       bypass;
    logic       comp;
    logic       trim_en;
    logic       eq;
    logic       strobe;
    logic [5:0] code;
    logic       done;

    logic [10:0] outputs;
    logic [7:0]  pattern = 8'b1011_0010;
    int          unknown_outputs = 0;
    int          checks = 0;
    logic        clock_on = 1'b0;
    string       stage = "";

    novica_trim dut (.*);

    assign outputs = {trim_en, eq, strobe, code, done};

    // Count every output bit that is neither 0 nor 1
    task automatic check(input string label);
        checks++;
        for (int index = 0; index < $bits(outputs); index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                unknown_outputs++;
                if (unknown_outputs <= MaxReports)
                    $display("UNKNOWN at %0t (%s): trim_en %b eq %b strobe %b code %b done %b",
                             $time, label, trim_en, eq, strobe, code, done);
            end
    endtask

    // Assert reset with unknown inputs, release it and run a whole sequence
    task automatic reset_and_run(input string label, input logic bypass_after, input string next_stage);
        rst_n = 1'b0;
        bypass = 1'bx;
        comp = 1'bx;
        #1 check(label);
        stage = "reset, inputs unknown";
        #(ClockPeriod * 3);
        bypass = bypass_after;
        rst_n = 1'b1;
        stage = next_stage;
        #(ClockPeriod * SequenceClocks);
    endtask

    // Run the clock once started, and check after each of its edges
    always #(ClockPeriod / 2.0)
        if (clock_on)
            clk = ~clk;

    always @(clk) #1 check(stage);

    // Model a comparator whose state is unknown until its first strobe
    always @(posedge strobe) begin
        #(ClockPeriod) comp = pattern[0];
        pattern = {pattern[6:0], pattern[7] ^ pattern[5]};
    end

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // Assert reset with the clock, bypass and comp unknown
        $display("reset with unknown inputs");
        #10 rst_n = 1'b0;
        #1 check("reset asserted, inputs unknown");

        // Run the clock in reset, other inputs still unknown
        $display("clock in reset");
        stage = "reset, clock running";
        clk = 1'b0;
        clock_on = 1'b1;
        #(ClockPeriod * 5);

        // Release into a search with comp unknown until the first strobe
        $display("search after release");
        bypass = 1'b0;
        #(ClockPeriod * 0.3) rst_n = 1'b1;
        stage = "search";
        #(ClockPeriod * MidSearchClocks);

        // Reset in mid-search with unknown inputs, then search again
        $display("reset in mid-search, then a whole search");
        reset_and_run("reset in mid-search, inputs unknown", 1'b0, "search");

        // Reset after the search, then bypass with comp unknown throughout
        $display("reset after the search, then bypass");
        reset_and_run("reset after the search, inputs unknown", 1'b1, "bypass");

        $display("%0d checks of %0d output bits", checks, $bits(outputs));
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
