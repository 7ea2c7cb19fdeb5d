// Pulse-swallow divider and search counter on divclk, the prescaler output.
// With M = 11 and S = N - 88, S of every 11 prescaler cycles are stretched to 9 input
// cycles by mc, so fdiv completes one period every N = 8M + S VCO cycles. run and window
// come from the reference domain through two-flop synchronisers. While run is low the
// divider is held at its preload and mc stays low, so the search counts at divide-by-8.
module swallow_counter #(
  parameter int M       = 11,
  parameter int PRELOAD = 2
) (
  input  logic       divclk,
  input  logic       rst_n,
  input  logic       run,
  input  logic       window,
  input  logic [1:0] chan,
  output logic       fdiv,
  output logic       mc,
  output logic [7:0] count
);

  logic [1:0] run_sync;
  logic [1:0] window_sync;
  logic       window_last;
  logic [3:0] cycle, next;
  logic [2:0] swallow;
  logic       started;

  always_comb begin
    swallow = 3'd5 + {1'b0, chan};
    next    = (cycle == 4'(M - 1)) ? 4'd0 : cycle + 4'd1;
  end

  // Synchronisers
  always_ff @(posedge divclk or negedge rst_n) begin
    if (!rst_n) begin
      run_sync    <= '0;
      window_sync <= '0;
      window_last <= 1'b0;
    end else begin
      run_sync    <= {run_sync[0], run};
      window_sync <= {window_sync[0], window};
      window_last <= window_sync[1];
    end
  end

  // Search count, saturating
  always_ff @(posedge divclk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
    end else if (window_sync[1] && !window_last) begin
      count <= 8'd1;
    end else if (window_sync[1] && count != 8'hff) begin
      count <= count + 8'd1;
    end
  end

  // Program and swallow counting
  // The first period after release skips PRELOAD prescaler cycles, so it is N - 18 VCO
  // cycles long. The synchroniser and the retiming flop after the logic, one divclk period,
  // take up the rest on average, and the first fdiv edge meets the second reference edge.
  // fdiv stays low until that edge.
  always_ff @(posedge divclk or negedge rst_n) begin
    if (!rst_n) begin
      cycle   <= 4'(PRELOAD);
      started <= 1'b0;
      fdiv    <= 1'b0;
      mc      <= 1'b0;
    end else if (!run_sync[1]) begin
      cycle   <= 4'(PRELOAD);
      started <= 1'b0;
      fdiv    <= 1'b0;
      mc      <= 1'b0;
    end else begin
      cycle   <= next;
      started <= started || next == 4'd0;
      fdiv    <= (started || next == 4'd0) && next < 4'(M / 2);
      mc      <= next < 4'(swallow);
    end
  end

endmodule
