// drytrim wake-up sequencer

`timescale 1ns / 1ps

module drytrim_seq (
    input  logic clk,
    input  logic pd,
    input  logic bias_good,
    input  logic supply_good,
    input  logic q,
    output logic int_reset,
    output logic ready,
    output logic dout
);

  localparam logic [4:0] LAST_SHORTED = 5'd11;

  logic reset;
  logic sync_first, sync_last;
  logic shorted;

  // The step count is kept in Gray code, so exactly one bit moves per clock and the
  // ready decode below cannot glitch. It wraps to zero at clock 32, which is ready.
  (* fsm_encoding = "none" *) logic [4:0] step_gray;
  logic [4:0] step_binary;

  assign reset = pd | ~(bias_good & supply_good);

  // Synchronise the reset release
  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      sync_first <= 1'b0;
      sync_last  <= 1'b0;
    end else begin
      sync_first <= 1'b1;
      sync_last  <= sync_first;
    end
  end

  // Convert the step count to binary
  assign step_binary[4] = step_gray[4];
  assign step_binary[3] = step_binary[4] ^ step_gray[3];
  assign step_binary[2] = step_binary[3] ^ step_gray[2];
  assign step_binary[1] = step_binary[2] ^ step_gray[1];
  assign step_binary[0] = step_binary[1] ^ step_gray[0];

  // Count clocks after the release, holding once ready
  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      step_gray <= '0;
    end else if (sync_last && !ready) begin
      step_gray <= (step_binary + 5'd1) ^ ((step_binary + 5'd1) >> 1);
    end
  end

  // Short the integrators for the first 12 clocks
  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      shorted <= 1'b1;
    end else if (step_binary == LAST_SHORTED) begin
      shorted <= 1'b0;
    end
  end

  assign int_reset = shorted;
  assign ready     = !shorted && step_gray == '0;

  // Retime the comparator decision
  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      dout <= 1'b0;
    end else begin
      dout <= q;
    end
  end

endmodule
