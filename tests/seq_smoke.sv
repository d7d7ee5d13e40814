// Wake-up sequencer smoke test

`timescale 1ns / 1ps

module seq_smoke;

  logic clk = 1'b0;
  logic pd = 1'b0;
  logic bias_good = 1'b1;
  logic supply_good = 1'b1;
  logic q = 1'b0;
  wire int_reset, ready, dout;
  int errors = 0;
  int edges_after_sync;

  drytrim_seq dut (.*);

  always #39.0625 clk = ~clk;

  task automatic expect_bit(input string name, input logic seen, input logic wanted);
    if (seen !== wanted) begin
      $display("FAIL %s is %b, expected %b at %0t", name, seen, wanted, $time);
      errors++;
    end
  endtask

  // Count rising edges until int_reset falls or ready rises
  task automatic edges_until_released(output int count);
    count = 0;
    while (int_reset !== 1'b0 && count < 100) begin
      @(posedge clk);
      #1;
      count++;
    end
  endtask

  task automatic edges_until_ready(output int count);
    count = 0;
    while (ready !== 1'b1 && count < 100) begin
      @(posedge clk);
      #1;
      count++;
    end
  endtask

  task automatic check_wake(input string label);
    int count;
    // Wait for the synchroniser
    @(posedge clk);
    #1;
    expect_bit({label, " sync_first"}, dut.sync_first, 1'b1);
    expect_bit({label, " sync_last"}, dut.sync_last, 1'b0);
    @(posedge clk);
    #1;
    expect_bit({label, " sync_last"}, dut.sync_last, 1'b1);
    expect_bit({label, " int_reset after sync"}, int_reset, 1'b1);

    edges_until_released(count);
    if (count != 12) begin
      $display("FAIL %s int_reset fell %0d clocks after the synchroniser, expected 12", label, count);
      errors++;
    end
    expect_bit({label, " ready at int_reset fall"}, ready, 1'b0);
    edges_after_sync = count;
    edges_until_ready(count);
    edges_after_sync += count;
    if (edges_after_sync != 32) begin
      $display("FAIL %s ready rose %0d clocks after the synchroniser, expected 32", label, edges_after_sync);
      errors++;
    end
    $display("%s: int_reset fell after 12 clocks, ready rose after %0d", label, edges_after_sync);
  endtask

  initial begin
    // Assert the reset after time zero, because Icarus misses a reset that is already high
    // when the always blocks start
    $display("power-down");
    #1;
    pd = 1'b1;
    bias_good = 1'b0;
    supply_good = 1'b0;
    #4;
    expect_bit("int_reset in power-down", int_reset, 1'b1);
    expect_bit("ready in power-down", ready, 1'b0);
    expect_bit("dout in power-down", dout, 1'b0);
    repeat (3) @(posedge clk);

    // Release PD with bias and supply good
    $display("release from power-down");
    bias_good = 1'b1;
    supply_good = 1'b1;
    @(negedge clk);
    pd = 1'b0;
    check_wake("first wake");

    // Hold ready and retime q
    repeat (40) @(posedge clk);
    expect_bit("ready held", ready, 1'b1);
    expect_bit("int_reset held", int_reset, 1'b0);
    @(negedge clk) q = 1'b1;
    @(posedge clk);
    #1;
    expect_bit("dout after q rose", dout, 1'b1);
    @(negedge clk) q = 1'b0;
    @(posedge clk);
    #1;
    expect_bit("dout after q fell", dout, 1'b0);
    @(negedge clk) q = 1'b1;

    // Drop supply_good between edges, expect an asynchronous reset
    $display("supply_good glitch");
    @(negedge clk);
    #10 supply_good = 1'b0;
    #1;
    expect_bit("ready after supply_good fell", ready, 1'b0);
    expect_bit("int_reset after supply_good fell", int_reset, 1'b1);
    expect_bit("dout after supply_good fell", dout, 1'b0);
    #5 supply_good = 1'b1;
    check_wake("wake after supply_good");

    // Pulse PD between edges
    $display("short PD pulse");
    repeat (5) @(posedge clk);
    #3 pd = 1'b1;
    #1;
    expect_bit("ready after PD pulse", ready, 1'b0);
    #1 pd = 1'b0;
    check_wake("wake after PD pulse");

    // Hold reset with bias_good low
    $display("bias_good low");
    bias_good = 1'b0;
    repeat (50) @(posedge clk);
    #1;
    expect_bit("ready without bias_good", ready, 1'b0);
    expect_bit("int_reset without bias_good", int_reset, 1'b1);
    expect_bit("dout without bias_good", dout, 1'b0);

    if (errors == 0) $display("PASS seq_smoke");
    else $fatal(1, "FAIL seq_smoke with %0d errors", errors);
    $finish;
  end

  // Watch the outputs for unknowns once reset has settled
  always @(negedge clk)
    if (^{int_reset, ready, dout} === 1'bx) begin
      $display("FAIL unknown output at %0t", $time);
      errors++;
    end

endmodule
