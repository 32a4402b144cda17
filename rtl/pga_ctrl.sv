`timescale 1ns / 1ps

module pga_ctrl #(
  // 69 cycles of the 26 MHz reference = 2.65 us: the startup bench's slowest corner took
  // 1.75 us (ss_cold, extracted core, CI run of 1ee9c29), so 1.5 times that
  parameter int POWERUP_CYCLES = 69
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        rx_en,
  input  logic [3:0]  gain,
  input  logic [3:0]  bw,
  input  logic [7:0]  wide_cnt,
  output logic        en,
  output logic        dc_rst,
  output logic        dc_wide,
  output logic        att,
  output logic [5:0]  tap,
  output logic [3:0]  sec,
  output logic [3:0]  cc,
  output logic [3:0]  cpn
);

  typedef enum logic [1:0] {OFF, POWERUP, WIDE, NARROW} phase_t;

  // gain, bw and wide_cnt come from a register bank on clk and are taken as static
  logic [1:0] rx_sync;
  phase_t     phase;
  logic [7:0] count;
  logic [3:0] code;
  logic [3:0] code_q;
  logic [2:0] tap_index;
  logic [3:0] sections;
  logic [7:0] tuning;

  // rx_en synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rx_sync <= 2'b00;
    else        rx_sync <= {rx_sync[0], rx_en};
  end

  // gain clamp and section count
  always_comb begin
    code      = (gain > 4'd10) ? 4'd10 : gain;
    tap_index = pga_ctrl_pkg::tap_for(code);
    sections  = pga_ctrl_pkg::sections_for(tap_index, bw);
    tuning    = pga_ctrl_pkg::tuning_for(tap_index, sections);
  end

  // power-up, wide and narrow phases of the offset loop
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase  <= OFF;
      count  <= 8'd0;
      code_q <= 4'd0;
    end else begin
      code_q <= code;
      if (!rx_sync[1]) begin
        phase <= OFF;
        count <= 8'd0;
      end else begin
        case (phase)
          OFF: begin
            phase <= POWERUP;
            count <= 8'(POWERUP_CYCLES - 1);
          end
          POWERUP: begin
            if (count != 8'd0) begin
              count <= count - 8'd1;
            end else if (wide_cnt != 8'd0) begin
              phase <= WIDE;
              count <= wide_cnt - 8'd1;
            end else begin
              phase <= NARROW;
            end
          end
          WIDE, NARROW: begin
            if (code != code_q) begin
              // a gain step restarts the wide phase
              if (wide_cnt != 8'd0) begin
                phase <= WIDE;
                count <= wide_cnt - 8'd1;
              end else begin
                phase <= NARROW;
              end
            end else if (phase == WIDE) begin
              if (count != 8'd0) count <= count - 8'd1;
              else               phase <= NARROW;
            end
          end
          default: phase <= OFF;
        endcase
      end
    end
  end

  // registered outputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en      <= 1'b0;
      dc_rst  <= 1'b0;
      dc_wide <= 1'b0;
      att     <= 1'b0;
      tap     <= 6'd0;
      sec     <= 4'd0;
      cc      <= 4'd0;
      cpn     <= 4'd0;
    end else begin
      en      <= rx_sync[1];
      dc_rst  <= rx_sync[1] && (phase == OFF || phase == POWERUP);
      dc_wide <= rx_sync[1] && phase == WIDE;
      att     <= pga_ctrl_pkg::att_for(code);
      tap     <= 6'd1 << tap_index;
      sec     <= sections;
      cc      <= tuning[7:4];
      cpn     <= tuning[3:0];
    end
  end

endmodule
