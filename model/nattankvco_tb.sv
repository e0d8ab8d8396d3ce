// ------------------------------------------------------------------------------
// nattankvco_tb.sv   self-checking testbench of the VCO model
// ------------------------------------------------------------------------------

`timescale 1ns/1fs

module nattankvco_tb #(
  parameter int JITTER_SEED_BASE = 7001
);

  import nattankvco_corner::*;

  localparam real PI                  = 3.14159265358979323846;
  localparam real TIME_UNITS          = 1e9;       // simulation time units a second
  localparam real STARTUP_LIMIT_S     = 200e-9;    // the specification's start-up limit
  localparam real FREQUENCY_TOLERANCE = 1e-3;
  localparam real AMPLITUDE_TOLERANCE = 1e-3;
  localparam real SETTLE_NS           = 2.0;
  localparam real MEASURE_NS          = 100.0;
  localparam real SAMPLE_NS           = 0.1;
  localparam real BAND_VCTRL_V        = 0.9;

  // The coefficient is enlarged about 1e10 times so that the walk over 25
  // periods stands about 100 fs clear of the 1 fs time precision.
  localparam real JITTER_TEST_S       = 1e-18;
  localparam int  JITTER_SEEDS        = 64;
  localparam int  JITTER_EDGES        = 1601;
  localparam int  SHORT_PERIODS       = 25;
  localparam int  LONG_PERIODS        = 4 * SHORT_PERIODS;
  localparam real RATIO_TOLERANCE     = 0.2;
  localparam real VARIANCE_TOLERANCE  = 0.15;
  localparam logic [2:0] JITTER_BAND  = 3'd3;

  // ------------------------------------------------------------------------------
  // Equations
  // ------------------------------------------------------------------------------

  function automatic real frequency(input int code, input real control);
    real capacitance;
    capacitance = FIXED_CAPACITANCE_F + code * BANK_STEP_F + VARACTOR_MID_F
                + VARACTOR_SWING_F * $tanh((control - VARACTOR_CENTRE_V) / VARACTOR_WIDTH_V);
    return 1.0 / (2.0 * PI * $sqrt(INDUCTANCE_H * capacitance));
  endfunction

  function automatic real final_amplitude();
    real limited_by_current;
    limited_by_current = (2.0 / PI) * TAIL_CURRENT_A * PARALLEL_RESISTANCE_OHM;
    return limited_by_current < HEADROOM_V ? limited_by_current : HEADROOM_V;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // ------------------------------------------------------------------------------
  // Model under test
  // ------------------------------------------------------------------------------

  logic       pd;
  logic [2:0] band;
  real        vctrl;
  logic       outp;
  logic       outn;
  real        amplitude;

  nattankvco dut (
    .pd        (pd),
    .band      (band),
    .vctrl     (vctrl),
    .outp      (outp),
    .outn      (outn),
    .amplitude (amplitude)
  );

  // ------------------------------------------------------------------------------
  // Failures
  // ------------------------------------------------------------------------------

  int    failures = 0;
  string first_failure;

  function automatic void fail(input string reason);
    if (failures == 0) first_failure = reason;
    failures = failures + 1;
    $display("  fails: %0s", reason);
  endfunction

  // ------------------------------------------------------------------------------
  // Reset test
  // ------------------------------------------------------------------------------

  // Every change of an output is checked, and every output at a fixed sample
  // period, from the first assertion of pd on.
  logic asserted  = 1'b0;
  int   unknowns  = 0;

  always @(pd) if (pd === 1'b1) asserted = 1'b1;

  function automatic void check_known();
    // Icarus reports a concatenation as unknown, so each output is tested alone.
    if (asserted && ($isunknown(outp) || $isunknown(outn) || amplitude != amplitude)) begin
      if (unknowns == 0)
        fail($sformatf("unknown output at %0.3f ns (outp %b, outn %b, amplitude %f)",
                       $realtime, outp, outn, amplitude));
      unknowns = unknowns + 1;
    end
  endfunction

  always @(outp or outn or amplitude) check_known();
  always #(SAMPLE_NS) check_known();

  // ------------------------------------------------------------------------------
  // Output monitors
  // ------------------------------------------------------------------------------

  int  edges;
  real first_edge_ns;
  real first_amplitude_ns;
  real settled_ns;
  real peak_amplitude;

  task automatic clear_monitors();
    edges              = 0;
    first_edge_ns      = -1.0;
    first_amplitude_ns = -1.0;
    settled_ns         = -1.0;
    peak_amplitude     = 0.0;
  endtask

  always @(outp or outn) begin
    if (first_edge_ns < 0.0) first_edge_ns = $realtime;
    edges = edges + 1;
  end

  // A held amplitude makes no event, so the sampler watches it as well.
  function automatic void watch_amplitude();
    if (amplitude != 0.0 && first_amplitude_ns < 0.0) first_amplitude_ns = $realtime;
    if (amplitude >= 0.9 * final_amplitude() && settled_ns < 0.0) settled_ns = $realtime;
    if (magnitude(amplitude) > peak_amplitude) peak_amplitude = magnitude(amplitude);
  endfunction

  always @(amplitude) watch_amplitude();
  always #(SAMPLE_NS) watch_amplitude();

  // mean period from the rising edges of outp
  logic measuring = 1'b0;
  int   rises;
  real  first_rise_ns;
  real  last_rise_ns;

  always @(posedge outp)
    if (measuring) begin
      if (rises == 0) first_rise_ns = $realtime;
      last_rise_ns = $realtime;
      rises = rises + 1;
    end

  task automatic measure(output real hertz);
    #(SETTLE_NS);
    rises     = 0;
    measuring = 1'b1;
    #(MEASURE_NS);
    measuring = 1'b0;
    hertz = rises > 1 ? (rises - 1) * TIME_UNITS / (last_rise_ns - first_rise_ns) : 0.0;
  endtask

  // ------------------------------------------------------------------------------
  // Checks
  // ------------------------------------------------------------------------------

  task automatic check_powered_down(input string label);
    #1e-3;
    if (outp !== 1'b0 || outn !== 1'b0 || amplitude != 0.0)
      fail($sformatf("%0s: outputs not cleared 1 fs after pd (outp %b, outn %b, amplitude %f)",
                     label, outp, outn, amplitude));
    clear_monitors();
    band  = 3'd6;
    #20;
    vctrl = 1.4;
    #20;
    band  = 3'd1;
    vctrl = 0.4;
    #60;
    if (edges != 0) fail($sformatf("%0s: %0d output edges while pd is high", label, edges));
    if (peak_amplitude != 0.0)
      fail($sformatf("%0s: amplitude %f V while pd is high", label, peak_amplitude));
    $display("%-24s %0d edges, peak amplitude %0.3f V", label, edges, peak_amplitude);
  endtask

  task automatic check_wakeup(input string label);
    real enable_ns;
    real growth_s;
    real first_edge_s;
    real first_amplitude_s;
    real settled_s;
    // growth start, the pulse and the residual settling, which is negative
    // where the boosted tail starts the growth inside the pulse
    growth_s = WAKE_PULSE_S + TAIL_SETTLING_S;
    if (growth_s < 0.0) growth_s = 0.0;
    clear_monitors();
    pd        = 1'b0;
    enable_ns = $realtime;
    #(STARTUP_LIMIT_S * TIME_UNITS);
    first_edge_s      = (first_edge_ns - enable_ns) / TIME_UNITS;
    first_amplitude_s = (first_amplitude_ns - enable_ns) / TIME_UNITS;
    settled_s         = (settled_ns - enable_ns) / TIME_UNITS;
    if (first_edge_ns < 0.0)
      fail($sformatf("%0s: no clock edge within 200 ns of enable", label));
    else if (first_edge_s < growth_s)
      fail($sformatf("%0s: first edge %0.3f ns after enable, before growth starts at %0.3f ns",
                     label, first_edge_s * TIME_UNITS, growth_s * TIME_UNITS));
    if (first_amplitude_ns >= 0.0 && first_amplitude_s < growth_s)
      fail($sformatf("%0s: amplitude %0.3f ns after enable, before growth starts at %0.3f ns",
                     label, first_amplitude_s * TIME_UNITS, growth_s * TIME_UNITS));
    if (settled_ns < 0.0)
      fail($sformatf("%0s: amplitude below 90 %% of final 200 ns after enable", label));
    else if (settled_s < growth_s)
      fail($sformatf("%0s: 90 %% amplitude %0.3f ns after enable, before growth starts",
                     label, settled_s * TIME_UNITS));
    $display("%-24s first edge %7.3f ns, 90 %% amplitude %7.3f ns after enable",
             label, first_edge_s * TIME_UNITS, settled_s * TIME_UNITS);
  endtask

  task automatic check_amplitude();
    real error;
    #100;
    error = amplitude / final_amplitude() - 1.0;
    $display("settled amplitude        %0.4f V, equation %0.4f V", amplitude, final_amplitude());
    if (magnitude(error) > AMPLITUDE_TOLERANCE)
      fail($sformatf("settled amplitude %f V against %f V from the equation",
                     amplitude, final_amplitude()));
  endtask

  task automatic check_frequency(output real hertz);
    real expected;
    real error;
    measure(hertz);
    expected = frequency(int'(band), vctrl);
    error    = hertz / expected - 1.0;
    $display("band %0d  vctrl %4.2f V   %9.6f GHz   equation %9.6f GHz   %8.4f %%",
             band, vctrl, hertz * 1e-9, expected * 1e-9, error * 100.0);
    if (hertz == 0.0)
      fail($sformatf("no clock at band %0d, vctrl %0.2f V", band, vctrl));
    else if (magnitude(error) > FREQUENCY_TOLERANCE)
      fail($sformatf("band %0d, vctrl %0.2f V: %0.6f GHz against %0.6f GHz from the equation",
                     band, vctrl, hertz * 1e-9, expected * 1e-9));
  endtask

  task automatic check_bands();
    real hertz;
    real previous;
    vctrl = BAND_VCTRL_V;
    for (int code = 7; code >= 0; code--) begin
      band = code[2:0];
      check_frequency(hertz);
      if (code < 7 && !(hertz > previous))
        fail($sformatf("frequency does not rise from band %0d to band %0d", code + 1, code));
      previous = hertz;
    end
  endtask

  task automatic check_tuning(input int code);
    real hertz;
    real previous;
    band = code[2:0];
    for (int step = 0; step <= 12; step++) begin
      vctrl = 0.3 + 0.1 * step;
      check_frequency(hertz);
      if (step > 0 && !(hertz < previous))
        fail($sformatf("band %0d: frequency does not fall from vctrl %0.2f V to %0.2f V",
                       code, vctrl - 0.1, vctrl));
      previous = hertz;
    end
  endtask

  // ------------------------------------------------------------------------------
  // Jitter bank
  // ------------------------------------------------------------------------------

  // Instances differ only in their seed and record the rising edges of outp
  // once they clock.
  logic jitter_pd = 1'b1;
  real  jitter_vctrl = BAND_VCTRL_V;
  real  jitter_edges [JITTER_SEEDS * JITTER_EDGES];
  int   jitter_counts [JITTER_SEEDS];

  for (genvar lane = 0; lane < JITTER_SEEDS; lane++) begin : jitter_bank
    logic lane_outp;
    logic lane_outn;
    real  lane_amplitude;

    nattankvco #(
      .SEED                 (JITTER_SEED_BASE + lane),
      .JITTER_COEFFICIENT_S (JITTER_TEST_S)
    ) model (
      .pd        (jitter_pd),
      .band      (JITTER_BAND),
      .vctrl     (jitter_vctrl),
      .outp      (lane_outp),
      .outn      (lane_outn),
      .amplitude (lane_amplitude)
    );

    initial jitter_counts[lane] = 0;

    always @(posedge lane_outp)
      if (jitter_counts[lane] < JITTER_EDGES) begin
        jitter_edges[lane * JITTER_EDGES + jitter_counts[lane]] = $realtime;
        jitter_counts[lane] = jitter_counts[lane] + 1;
      end
  end

  // mean square timing error over a number of periods, in s^2
  task automatic timing_variance(input int periods, input real period_s,
                                output real variance, output int windows);
    real error_s;
    real sum = 0.0;
    windows = 0;
    for (int lane = 0; lane < JITTER_SEEDS; lane++)
      for (int start = 0; start + periods < JITTER_EDGES; start += periods) begin
        error_s = (jitter_edges[lane * JITTER_EDGES + start + periods]
                   - jitter_edges[lane * JITTER_EDGES + start]) / TIME_UNITS
                  - periods * period_s;
        sum     = sum + error_s * error_s;
        windows = windows + 1;
      end
    variance = windows > 0 ? sum / windows : 0.0;
  endtask

  task automatic judge_jitter(input real period_s);
    real short_variance;
    real long_variance;
    real expected;
    real ratio;
    int  short_windows;
    int  long_windows;
    timing_variance(SHORT_PERIODS, period_s, short_variance, short_windows);
    timing_variance(LONG_PERIODS, period_s, long_variance, long_windows);
    expected = JITTER_TEST_S * SHORT_PERIODS * period_s;
    $display("jitter over %3d periods  %7.2f fs rms in %0d windows", SHORT_PERIODS,
             $sqrt(short_variance) * 1e15, short_windows);
    $display("jitter over %3d periods  %7.2f fs rms in %0d windows", LONG_PERIODS,
             $sqrt(long_variance) * 1e15, long_windows);
    if (!(short_variance > 0.0))
      fail("jitter: no spread of the timing error");
    else begin
      ratio = $sqrt(long_variance / short_variance);
      $display("jitter growth ratio      %0.3f for 4 times the interval, square root 2", ratio);
      $display("jitter variance          %0.3f of the coefficient times the interval",
               short_variance / expected);
      if (magnitude(ratio - 2.0) > RATIO_TOLERANCE)
        fail($sformatf("jitter grows %0.3f times over 4 times the interval, not 2", ratio));
      if (magnitude(short_variance / expected - 1.0) > VARIANCE_TOLERANCE)
        fail($sformatf("jitter variance %0.3g s^2 over %0d periods against %0.3g s^2",
                       short_variance, SHORT_PERIODS, expected));
    end
  endtask

  task automatic check_jitter();
    real period_s;
    int  short_lanes = 0;
    jitter_pd = 1'b0;
    #(STARTUP_LIMIT_S * TIME_UNITS);
    period_s = 1.0 / frequency(int'(JITTER_BAND), jitter_vctrl);
    #(JITTER_EDGES * period_s * TIME_UNITS + 10.0);
    jitter_pd = 1'b1;
    for (int lane = 0; lane < JITTER_SEEDS; lane++)
      if (jitter_counts[lane] < JITTER_EDGES) short_lanes = short_lanes + 1;
    if (short_lanes > 0)
      fail($sformatf("jitter: %0d of %0d instances gave fewer than %0d edges",
                     short_lanes, JITTER_SEEDS, JITTER_EDGES));
    else
      judge_jitter(period_s);
  endtask

  // ------------------------------------------------------------------------------
  // Sequence
  // ------------------------------------------------------------------------------

  // Band and pd start unknown, so that the reset test sees the model from its
  // first assertion of pd on.
  initial begin
    pd    = 1'bx;
    band  = 3'bxxx;
    vctrl = BAND_VCTRL_V;
    $display("nattankvco_tb corner %0s", CORNER);
    clear_monitors();
    #1;

    pd = 1'b1;
    check_powered_down("reset");

    band  = 3'd3;
    vctrl = BAND_VCTRL_V;
    check_wakeup("wake-up");
    check_amplitude();

    pd = 1'b1;
    check_powered_down("power-down while running");
    band  = 3'd3;
    vctrl = BAND_VCTRL_V;
    check_wakeup("wake-up again");

    // A pulse shorter than a half period must still restart the wake-up.
    pd = 1'b1;
    #0.05;
    check_wakeup("wake-up after 50 ps pd");

    check_bands();
    check_tuning(0);
    check_tuning(3);
    check_tuning(7);
    pd = 1'b1;

    check_jitter();

    if (failures == 0) begin
      $display("PASS");
      $finish(0);
    end
    $display("FAIL: %0s%0s", first_failure,
             failures > 1 ? $sformatf(" (and %0d more)", failures - 1) : "");
    $fatal(0);
  end

endmodule
