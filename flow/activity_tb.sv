`timescale 1ns / 1ps

module activity_tb;

    localparam real HALF_PERIOD = 1000.0 / 12.288 / 2.0;
    localparam int SETTLE_FRAMES = 16;
    localparam int FRAMES = 128;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        pd = 1'b0;
    logic [11:0] din = 12'h800;
    wire  [7:0]  outputs;
    wire  [7:0]  expected;

    hulda_ctrl_routed dut (
        .clk, .rst_n, .pd, .din,
        .load(outputs[7]), .c1p(outputs[6]), .c1n(outputs[5]), .c2p(outputs[4]),
        .c2n(outputs[3]), .rst(outputs[2]), .share(outputs[1]), .hold(outputs[0])
    );

    hulda_ctrl reference (
        .clk, .rst_n, .pd, .din,
        .load(expected[7]), .c1p(expected[6]), .c1n(expected[5]), .c2p(expected[4]),
        .c2n(expected[3]), .rst(expected[2]), .share(expected[1]), .hold(expected[0])
    );

    always #(HALF_PERIOD) clk = ~clk;

    // sine of 0.71 of full scale, 101 cycles in 4096 words
    int sample_index = 0;

    always @(posedge expected[7]) begin
        din <= 12'($rtoi(2048.0 + 0.71 * 2048.0 * $sin(2.0 * 3.14159265358979 * 101.0 * sample_index / 4096.0) + 0.5));
        sample_index++;
    end

    // routed netlist against the rtl, half a clock after each output edge
    int mismatches = 0;

    always @(posedge clk)
        if (rst_n && outputs !== expected) mismatches++;

    // wake-up and presets run before the window
    string vcd_file;

    initial begin
        if (!$value$plusargs("vcd=%s", vcd_file)) vcd_file = "activity.vcd";
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (SETTLE_FRAMES) @(posedge expected[7]);
        $dumpfile(vcd_file);
        $dumpvars(0, dut);
        repeat (FRAMES) @(posedge expected[7]);
        $dumpoff;
        $display("mismatches = %0d", mismatches);
        $finish;
    end

endmodule
