// d_cosim top of the Chortune logic: one input and one output vector, since vlnggen reorders ports.
module chortune_logic (
  input  logic [9:0] i,
  output logic [17:0] o
);

  logic       ref_clk, divclk, en, force_band;
  logic [1:0] chan;
  logic [3:0] band_in;
  logic       window, hold, pump_en, cal_done, chan_error, fdiv, mc;
  logic [3:0] band;
  logic [7:0] count;

  assign {ref_clk, divclk, en, chan, force_band, band_in} = i;
  // count is brought out for the search testbench only
  assign o = {fdiv, mc, hold, pump_en, band, cal_done, chan_error, count};

  // en resets everything directly. It must be driven from the reference clock domain,
  // because a synchroniser here would delay a forced release past the first reference edge.
  band_search search (
    .ref_clk, .rst_n(en), .chan, .force_band, .band_in, .count,
    .window, .hold, .pump_en, .band, .cal_done, .chan_error
  );

  swallow_counter counter (
    .divclk, .rst_n(en), .run(pump_en), .window, .chan,
    .fdiv, .mc, .count
  );

endmodule
