// Test-mode decoder and READY timer of the bandgap reference.
//
// TM and VOK are asynchronous pins, so each passes two flops before use.
// The decoded test select moves with break-before-make: the old select drops,
// all selects stay low for two clocks, then the new one rises. READY rises
// START_CYCLES clocks after the synchronised VOK went high and drops with it.

`timescale 1ns / 1ps

module bgr_ctrl #(
    parameter int START_CYCLES = 1024
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic [1:0] TM,
    input  logic       VOK,
    output logic       READY,
    output logic [2:0] SEL,
    output logic       PTEST
);

  localparam int GAP_CLOCKS = 2;
  localparam int COUNT_BITS = $clog2(START_CYCLES + 1);

  logic [1:0] tm_meta, tm_sync;
  logic       vok_meta, vok_sync;
  logic [2:0] target;
  logic [1:0] gap_count;
  logic [COUNT_BITS-1:0] start_count;

  // input synchronisers
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      tm_meta  <= '0;
      tm_sync  <= '0;
      vok_meta <= 1'b0;
      vok_sync <= 1'b0;
    end else begin
      tm_meta  <= TM;
      tm_sync  <= tm_meta;
      vok_meta <= VOK;
      vok_sync <= vok_meta;
    end
  end

  // test decoder
  always_comb begin
    case (tm_sync)
      2'b01:   target = 3'b001;
      2'b10:   target = 3'b010;
      2'b11:   target = 3'b100;
      default: target = 3'b000;
    endcase
  end

  // break-before-make select
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      SEL       <= '0;
      gap_count <= '0;
      PTEST     <= 1'b0;
    end else begin
      PTEST <= (tm_sync == 2'b10);
      if (SEL != '0) begin
        gap_count <= '0;
        if (SEL != target) SEL <= '0;
      end else if (gap_count < GAP_CLOCKS - 1) begin
        gap_count <= gap_count + 1'b1;
      end else begin
        SEL <= target;
      end
    end
  end

  // start-up timer
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      start_count <= '0;
      READY       <= 1'b0;
    end else if (!vok_sync) begin
      start_count <= '0;
      READY       <= 1'b0;
    end else if (start_count < START_CYCLES - 1) begin
      start_count <= start_count + 1'b1;
    end else begin
      READY <= 1'b1;
    end
  end

endmodule
