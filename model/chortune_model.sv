// Real-number Chortune loop around the logic's own RTL
`timescale 1s / 1fs

module chortune_model (
  input  logic       ref_clk,
  input  logic       en,
  input  logic       logic_en,
  input  logic [1:0] chan,
  input  logic       force_band,
  input  logic [3:0] band_in,
  input  real        vco_start_delay,
  output logic       cal_done,
  output logic [3:0] band,
  output real        vctrl,
  output real        vz
);

  import loop_parameters::*;

  logic        ready, vco_clock, divclk, divclk_l;
  logic        fdiv, mc, hold, pump_en, up, dn;
  logic [17:0] logic_out, delayed;
  real         pump_current, hold_conductance, hold_voltage;

  chortune_logic digital (
    .i({ref_clk, divclk_l, logic_en, chan, force_band, band_in}),
    .o(logic_out)
  );

  // clock-to-output of the synthesised logic
  always @(logic_out) delayed <= #(LOGIC_DELAY) logic_out;

  // mc's hold buffer
  logic mc_late;
  always @(delayed[16]) mc_late <= #(MC_EXTRA_DELAY) delayed[16];

  assign cal_done = delayed[9];

  logicbuf buffers (
    .fdiv_l(delayed[17]), .mc_l(mc_late), .hold_l(delayed[15]), .pump_en_l(delayed[14]),
    .band_l(delayed[13:10]), .divclk,
    .fdiv, .mc, .hold, .pump_en, .band, .divclk_l
  );

  bias startup (.en, .ready);

  vco oscillator (
    .ready, .band, .vctrl, .start_delay(vco_start_delay), .clock(vco_clock)
  );

  prescaler prescale (.clock(vco_clock), .mc, .divclk);

  pfd detector (.ref_clk, .fdiv, .rst_n(pump_en), .up, .dn);

  pump charge_pump (.up, .dn, .vctrl, .current(pump_current));

  vhold hold_divider (.hold, .conductance(hold_conductance), .voltage(hold_voltage));

  // brought up to date on every VCO cycle
  loop_filter filter (
    .sample(vco_clock), .current(pump_current), .hold_conductance, .hold_voltage, .vctrl, .vz
  );

endmodule
