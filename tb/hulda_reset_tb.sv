`timescale 1ns / 1ps

module hulda_reset_tb;

    localparam real HALF_PERIOD = 1000.0 / 12.288 / 2.0;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        pd = 1'b0;
    logic [11:0] din = 12'h5A3;
    logic        load, c1p, c1n, c2p, c2n, rst, share, hold;

    hulda_ctrl dut (.*);

    always #(HALF_PERIOD) clk = ~clk;

    int unknown_outputs = 0;
    int edges = 0;
    logic released = 1'b0;

    task automatic count_unknown;
        logic [7:0] pins;
        pins = {load, c1p, c1n, c2p, c2n, rst, share, hold};
        for (int i = 0; i < 8; i++)
            if (pins[i] !== 1'b0 && pins[i] !== 1'b1) unknown_outputs++;
    endtask

    // values at the edge and once the edge has settled
    always @(clk) begin
        if (released) begin
            edges++;
            count_unknown();
            #1.0;
            count_unknown();
        end
    end

    initial begin
        #1.0;
        rst_n = 1'b0;
        repeat (4) @(posedge clk);
        #(HALF_PERIOD / 2.0);
        rst_n = 1'b1;
        released = 1'b1;
        #(HALF_PERIOD * 2.0 * 80.0);
        if (edges < 160) $fatal(1, "only %0d clock edges checked", edges);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
