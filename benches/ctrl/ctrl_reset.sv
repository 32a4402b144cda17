`timescale 1ns / 1ps

// Reset test of pga_ctrl: rst_n low from power-on with the inputs active, and no clock edge until it
// is released, so that the reset alone must set every register; then the 26 MHz clock runs with the
// inputs steady. Every output bit that reads x or z at any of the samples (in reset, and on each of the
// first clocks after the release) is counted once; prints "unknown = N".
module ctrl_reset;

  localparam realtime PERIOD = 1000.0 / 26.0;

  logic       clk = 1'b0;
  logic       rst_n;                 // unknown until the reset generator pulls it low
  logic       rx_en    = 1'b1;
  logic [3:0] gain     = 4'd10;
  logic [3:0] bw       = 4'd15;
  logic [7:0] wide_cnt = 8'd160;

  wire       en, dc_rst, dc_wide, att;
  wire [5:0] tap;
  wire [3:0] sec, cc, cpn;

  pga_ctrl ctrl (
    .clk(clk), .rst_n(rst_n), .rx_en(rx_en), .gain(gain), .bw(bw), .wide_cnt(wide_cnt),
    .en(en), .dc_rst(dc_rst), .dc_wide(dc_wide), .att(att), .tap(tap), .sec(sec), .cc(cc), .cpn(cpn)
  );

  // the clock starts half a period after the release, with a rising edge
  bit clk_on = 1'b0;
  always begin
    wait (clk_on);
    #(PERIOD / 2.0) clk = ~clk;
  end

  wire [21:0] outputs = {en, dc_rst, dc_wide, att, tap, sec, cc, cpn};
  logic [21:0] seen = '0;              // bits found x or z at some sample
  int samples = 0;

  task automatic sample(input string where);
    int n = 0;
    for (int b = 0; b < 22; b++)
      if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1) begin
        seen[b] = 1'b1;
        n++;
      end
    samples++;
    $display("%s: %0d output bits x or z (en dc_rst dc_wide att tap sec cc cpn: %b)", where, n, outputs);
  endtask

  function automatic int count(input logic [21:0] bits);
    int n = 0;
    for (int b = 0; b < 22; b++) n += bits[b];
    return n;
  endfunction

  initial begin
    #(PERIOD / 8.0);
    rst_n = 1'b0;                       // asynchronous: acts before the first edge
    #(PERIOD / 8.0);
    sample("in reset");
    #(4.0 * PERIOD);
    sample("in reset, four periods later");
    rst_n = 1'b1;
    clk_on = 1'b1;
    for (int i = 1; i <= 8; i++) begin
      @(posedge clk);
      #(PERIOD / 4.0);
      sample($sformatf("clock %0d after the release", i));
    end
    if (samples != 10) $fatal(1, "ctrl_reset: %0d samples taken, expected 10", samples);
    $display("unknown = %0d", count(seen));
    $finish;
  end

endmodule
