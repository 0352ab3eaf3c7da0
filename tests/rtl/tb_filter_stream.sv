// ════════════════════════════════════════════════════════════════════════════
//  tb_filter_stream.sv    filter fed from a decision file
// ════════════════════════════════════════════════════════════════════════════
// stream.hex holds one word a cycle: bit 0 early, bit 1 noedge. The fine
// code after each tracking edge is printed, one a line.

`timescale 1ns/1ps

module tb_filter_stream;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       track = 1'b0;
  logic       load = 1'b1;
  logic       early = 1'b0;
  logic       noedge = 1'b0;
  logic [9:0] fine;
  logic       slewing;
  logic       rail;
  logic [1:0] stream [0:4095];
  int         count;

  txc_filter filter (
    .clk (clk), .rst_n (rst_n), .track (track), .load (load), .preset (10'd500),
    .ki (10'd100), .early (early), .noedge (noedge), .fine (fine), .slewing (slewing),
    .rail (rail)
  );

  always #2 clk = ~clk;

  initial begin
    if (!$value$plusargs("count=%d", count)) $fatal(1, "no +count");
    $readmemh("stream.hex", stream);
    #3 rst_n = 1'b1;
    repeat (6) @(posedge clk);

    // load edges, as in the model
    repeat (3) @(posedge clk);
    #1 track = 1'b1;
    load = 1'b0;
    for (int k = 0; k < count; k++) begin
      early  = stream[k][0];
      noedge = stream[k][1];
      @(posedge clk);
      #1 $display("%0d", fine);
    end
    $finish;
  end

endmodule
