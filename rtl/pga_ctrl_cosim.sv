`timescale 1ns / 1ps

// ngspice's d_cosim reorders ports under Verilator, so the wrapper has one
// input vector and one output vector
module pga_ctrl_cosim (
  input  logic [18:0] din,
  output logic [21:0] dout
);

  logic        en;
  logic        dc_rst;
  logic        dc_wide;
  logic        att;
  logic [5:0]  tap;
  logic [3:0]  sec;
  logic [3:0]  cc;
  logic [3:0]  cpn;

  pga_ctrl ctrl (
    .clk      (din[18]),
    .rst_n    (din[17]),
    .rx_en    (din[16]),
    .gain     (din[15:12]),
    .bw       (din[11:8]),
    .wide_cnt (din[7:0]),
    .en       (en),
    .dc_rst   (dc_rst),
    .dc_wide  (dc_wide),
    .att      (att),
    .tap      (tap),
    .sec      (sec),
    .cc       (cc),
    .cpn      (cpn)
  );

  assign dout = {en, dc_rst, dc_wide, att, tap, sec, cc, cpn};

endmodule
