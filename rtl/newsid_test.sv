`timescale 1ns / 1ps

// Self-test logic of the modulator. While TEST is high the sense input is parked, the test DAC
// is driven from LEVEL, and after each start (TEST rising, or LEVEL changing while TEST is high)
// both integrators are cleared for two cycles, 16 bits are skipped and the ones among the next
// 128 bits are counted. DONE then rises and COUNT holds until the next start or until TEST falls.
module newsid_test (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic [1:0] level,
    input  logic       bs,
    output logic       park,
    output logic       up,
    output logic       down,
    output logic       test_enable,
    output logic       clear_request,
    output logic [7:0] count,
    output logic       done
);

  localparam int ClearCycles = 2;
  localparam int WaitCycles = 16;
  localparam int CountCycles = 128;
  // CLEAR reaches the integrators one cycle after clear_request through the clock generator's
  // register, and the first bit of the cleared loop is latched one cycle after that.
  localparam int ClearLatency = 2;
  localparam int FirstBit = ClearCycles + ClearLatency + WaitCycles;
  localparam int LastBit = FirstBit + CountCycles - 1;

  logic       test_first, test_sync, test_delayed;
  logic [1:0] level_first, level_sync, level_delayed;
  logic       test_mode;
  logic       bs_bit;
  logic       running;
  logic [7:0] cycle;
  logic       start;

  // Input synchronisers
  // Under d_cosim rst_n is already 0 when the processes start, so a reset held from t = 0 brings
  // no negedge. Every flip-flop is then reset by the clock edges inside the reset instead.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      test_first    <= 1'b0;
      test_sync     <= 1'b0;
      test_delayed  <= 1'b0;
      level_first   <= 2'b00;
      level_sync    <= 2'b00;
      level_delayed <= 2'b00;
    end else begin
      test_first    <= test;
      test_sync     <= test_first;
      test_delayed  <= test_sync;
      level_first   <= level;
      level_sync    <= level_first;
      level_delayed <= level_sync;
    end
  end

  assign start = test_sync && (!test_delayed || level_sync != level_delayed);

  // Bitstream sample
  // BS moves a few ns after the rising edge, when the comparator latches, so it is taken on the
  // falling edge in the middle of its bit. An unknown BS is stored as 0 to keep COUNT defined.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) bs_bit <= 1'b0;
    else if (bs) bs_bit <= 1'b1;
    else bs_bit <= 1'b0;
  end

  // Test DAC and steering
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      test_mode <= 1'b0;
      up        <= 1'b0;
      down      <= 1'b0;
    end else begin
      test_mode <= test_sync;
      up        <= test_sync && level_sync == 2'b01;
      down      <= test_sync && level_sync == 2'b11;
    end
  end

  assign park = test_mode;
  assign test_enable = test_mode;

  // Clear, wait and count
  // cycle numbers the clock cycles from the start. The bit of cycle n is added at the rising
  // edge that ends it, half a cycle after its sample.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running       <= 1'b0;
      cycle         <= 8'd0;
      clear_request <= 1'b0;
      count         <= 8'd0;
      done          <= 1'b0;
    end else if (!test_sync) begin
      running       <= 1'b0;
      cycle         <= 8'd0;
      clear_request <= 1'b0;
      count         <= 8'd0;
      done          <= 1'b0;
    end else if (start) begin
      running       <= 1'b1;
      cycle         <= 8'd0;
      clear_request <= 1'b1;
      count         <= 8'd0;
      done          <= 1'b0;
    end else if (running) begin
      cycle         <= cycle + 8'd1;
      clear_request <= cycle < ClearCycles - 1;
      if (cycle >= FirstBit) begin
        if (bs_bit) count <= count + 8'd1;
      end
      if (cycle == LastBit) begin
        running <= 1'b0;
        done    <= 1'b1;
      end
    end
  end

endmodule
