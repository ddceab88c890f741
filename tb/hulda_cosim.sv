`timescale 1ns/1ps

module hulda_cosim (
  input  logic clk,
  input  logic rst_n,
  input  logic pd,
  output logic load,
  output logic c1p,
  output logic c1n,
  output logic c2p,
  output logic c2n,
  output logic rst,
  output logic share,
  output logic hold
);

  localparam int Words = 9;

  logic [11:0] table_words [Words];
  wire  [11:0] din;
  int index;
  int log_file;
  logic wake_bench;
  logic pd_seen;

  // word tables of the whole-circuit benches, chosen by plusarg
  // convert: a warm-up word taken during the preset, then eight judged words that set and clear
  // every bit and step full scale both ways; 4094 after 1 once left the buffer slewing at the hold
  initial begin
    wake_bench = $test$plusargs("wake");
    pd_seen = 0;
    if (wake_bench) begin
      for (int i = 0; i < Words; i++) table_words[i] = 12'd4095;
    end else begin
      table_words = '{12'd2048, 12'd1, 12'd4094, 12'd0, 12'd4095, 12'd0, 12'd2730, 12'd1365,
                      12'd3072};
    end
    index = 0;
    log_file = $fopen("words.log", "w");
  end

  // full scale until the first power-down, mid-scale from then on
  always @(posedge pd) begin
    if (wake_bench) pd_seen <= 1;
  end

  assign din = pd_seen ? 12'd2048 : table_words[index];

  // every capture is logged, the last word repeats
  always @(posedge clk) begin
    if (load) begin
      $fdisplay(log_file, "%0.3f %0d", $realtime, din);
      $fflush(log_file);
      if (index < Words - 1) index <= index + 1;
    end
  end

  hulda_ctrl ctrl (
    .clk, .rst_n, .pd, .din, .load, .c1p, .c1n, .c2p, .c2n, .rst, .share, .hold
  );

endmodule
