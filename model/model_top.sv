`timescale 1us/1ps

// Bukvos as a real-number model between the bench harvester and the chip: the bench clock,
// harvester, rectifier and port clamps, the IP's analog blocks, and the RTL sequencer unchanged.
module model_top #(
    parameter real STEP_US = 1.0,
    parameter real CLOCK_US = 1e6 / 32768.0,
    parameter real CLOCK_FIRST_US = 10.0
) (
    input  real  amplitude,
    input  real  crossing,
    input  real  stop_at,
    input  real  glitch_at,
    input  real  buffer_delay,
    input  real  buffer_start_level,
    input  real  en_low_at,
    input  real  en_high_at,
    input  real  rst_low_at,
    input  real  rst_high_at,
    input  logic start,
    output logic clk,
    output logic ip_pos,
    output logic [1:0] vcr,
    output logic valid,
    output logic over,
    output logic rect_off,
    output real  vs_out,
    output real  vs,
    output real  vh,
    output real  pzp,
    output real  pzn,
    output logic bias_en,
    output logic sample,
    output real  harvested,
    output real  missed,
    output real  dumped,
    output real  active_us
);

  logic en, rst_n, logic_rst_n;
  logic current_positive, solved;
  logic cmp_low, cmp_mid, cmp_high;
  logic core_rect_off, core_rst_p, core_gnd_n, core_mid_rst, core_sample, core_bias_en;
  logic core_strobe_lm, core_strobe_h, core_select_over;
  logic rst_p, gnd_n, mid_rst, strobe_lm, strobe_h, select_over;
  logic code0, code1, over_d, valid_d, load_code, load_valid;
  real level, rectifier_p_g, rectifier_p_i, rectifier_n_g, rectifier_n_i, clamp_level, clamp_g;
  real switch_p_g, switch_n_g;
  real stored, charge;
  real zero, tap_low, tap_mid, tap_high;

  // bench clock, first rising edge at 10 us
  initial begin
    clk = 1'b0;
    #(CLOCK_FIRST_US);
    forever begin
      clk = 1'b1;
      #(CLOCK_US / 2.0);
      clk = 1'b0;
      #(CLOCK_US / 2.0);
    end
  end

  // en and rst_n low between their hook times, with exact edges
  function automatic logic low_between(real now_us, real from_us, real until_us);
    return from_us >= 0.0 && now_us >= from_us - 1e-6 && now_us < until_us - 1e-6;
  endfunction

  function automatic real next_edge(real now_us, real next_us, real at_us);
    return (at_us > now_us + 1e-6 && at_us < next_us) ? at_us : next_us;
  endfunction

  initial begin : bench_controls
    real now_us, next_us;
    en = 1'b0;
    rst_n = 1'b0;
    #0.001;
    forever begin
      now_us = $realtime;
      en = ~low_between(now_us, en_low_at, en_high_at);
      rst_n = ~low_between(now_us, rst_low_at, rst_high_at);
      next_us = now_us + STEP_US;
      next_us = next_edge(now_us, next_us, en_low_at);
      next_us = next_edge(now_us, next_us, en_high_at);
      next_us = next_edge(now_us, next_us, rst_low_at);
      next_us = next_edge(now_us, next_us, rst_high_at);
      #(next_us - now_us);
    end
  end

  // harvester, bench rectifier and port clamps
  harvester #(.STEP_US(STEP_US), .CLOCK_US(CLOCK_US)) u_harvester (
      .amplitude, .crossing, .stop_at, .glitch_at,
      .load_p_g(rectifier_p_g + switch_p_g), .load_p_i(rectifier_p_i),
      .load_n_g(rectifier_n_g + switch_n_g), .load_n_i(rectifier_n_i),
      .clamp_level, .clamp_g,
      .switches({rect_off, rst_p, gnd_n, sample, mid_rst}),
      .pzp, .pzn, .stored, .charge, .current_positive, .ip_pos, .solved);

  rectifier u_rectifier (
      .amplitude, .rect_off, .current_positive, .level,
      .p_g(rectifier_p_g), .p_i(rectifier_p_i), .n_g(rectifier_n_g), .n_i(rectifier_n_i),
      .clamp_level, .clamp_g);

  energy_meter u_meter (
      .solved, .charge, .level, .stored, .rect_off, .grounding(rst_p | gnd_n), .bias_en,
      .harvested, .missed, .dumped, .active_us);

  // analog blocks
  port_switch u_ports (.rst_p, .gnd_n, .p_g(switch_p_g), .n_g(switch_n_g));

  sampler u_sampler (.pzp, .zero, .sample, .mid_rst, .solved, .vh, .vs);

  buffer u_buffer (.vs, .bias_en, .start_delay(buffer_delay), .start_level(buffer_start_level), .solved, .vs_out);

  ladder u_ladder (.enable(bias_en), .select_over, .zero, .low(tap_low), .mid(tap_mid), .high(tap_high));

  comparator #(.NAME("comparator_low")) u_compare_low (.inp(vs_out), .inn(tap_low), .strobe(strobe_lm), .out(cmp_low));
  comparator #(.NAME("comparator_mid")) u_compare_mid (.inp(vs_out), .inn(tap_mid), .strobe(strobe_lm), .out(cmp_mid));
  comparator #(.NAME("comparator_high")) u_compare_high (.inp(vs_out), .inn(tap_high), .strobe(strobe_h), .out(cmp_high));

  // sequencer behind its supply switch
  logic_power u_power (
      .en, .rst_n, .logic_rst_n,
      .core_controls({core_rect_off, core_rst_p, core_gnd_n, core_mid_rst, core_sample, core_bias_en,
                      core_strobe_lm, core_strobe_h, core_select_over}),
      .controls({rect_off, rst_p, gnd_n, mid_rst, sample, bias_en, strobe_lm, strobe_h, select_over}),
      .code0, .code1, .over_d, .valid_d, .load_code, .load_valid,
      .vcr0(vcr[0]), .vcr1(vcr[1]), .over, .valid);

  sequencer u_sequencer (
      .clk, .rst_n(logic_rst_n), .start, .ip_pos, .cmp_low, .cmp_mid, .cmp_high,
      .rect_off(core_rect_off), .rst_p(core_rst_p), .gnd_n(core_gnd_n), .mid_rst(core_mid_rst),
      .sample(core_sample), .bias_en(core_bias_en), .strobe_lm(core_strobe_lm), .strobe_h(core_strobe_h),
      .select_over(core_select_over), .code0, .code1, .over_d, .valid_d, .load_code, .load_valid);

endmodule
