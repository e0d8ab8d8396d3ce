// ------------------------------------------------------------------------------
// nattankvco.sv   real-number VCO model, behavioural, not synthesisable
// ------------------------------------------------------------------------------

`timescale 1ns/1fs

module nattankvco #(
  parameter int  SEED                 = 24400,
  parameter real JITTER_COEFFICIENT_S = nattankvco_corner::JITTER_COEFFICIENT_S
) (
  input  logic       pd,
  input  logic [2:0] band,
  input  real        vctrl,
  output logic       outp,
  output logic       outn,
  output real        amplitude
);

  import nattankvco_corner::*;

  localparam real PI           = 3.14159265358979323846;
  localparam real TIME_UNITS   = 1e9;        // simulation time units a second
  localparam int  NORMAL_SCALE = 1000000;    // $dist_normal returns integers

  // ------------------------------------------------------------------------------
  // Equations
  // ------------------------------------------------------------------------------

  // tank frequency
  function automatic real frequency(input logic [2:0] code, input real control);
    real capacitance;
    capacitance = FIXED_CAPACITANCE_F + real'(code) * BANK_STEP_F + VARACTOR_MID_F
                + VARACTOR_SWING_F * $tanh((control - VARACTOR_CENTRE_V) / VARACTOR_WIDTH_V);
    return 1.0 / (2.0 * PI * $sqrt(INDUCTANCE_H * capacitance));
  endfunction

  // settled amplitude, current limited or headroom limited
  function automatic real final_amplitude();
    real limited_by_current;
    limited_by_current = (2.0 / PI) * TAIL_CURRENT_A * PARALLEL_RESISTANCE_OHM;
    return limited_by_current < HEADROOM_V ? limited_by_current : HEADROOM_V;
  endfunction

  // envelope at a time after enable
  function automatic real envelope(input real since_enable_s);
    real growing_s;
    real settled;
    growing_s = since_enable_s - WAKE_PULSE_S - TAIL_SETTLING_S;
    settled   = final_amplitude();
    if (growing_s < 0.0) return 0.0;
    return settled / $sqrt(1.0 + (settled * settled / (START_AMPLITUDE_V * START_AMPLITUDE_V) - 1.0)
                                 * $exp(-2.0 * growing_s / GROWTH_TIME_S));
  endfunction

  // ------------------------------------------------------------------------------
  // Enables
  // ------------------------------------------------------------------------------

  // A pd already low at time zero counts as an enable at zero. The count is
  // raised before enabled, so that the outputs never see a stale run.
  logic enabled;
  int   enables;
  real  enable_s;

  initial begin
    enabled  = 1'b0;
    enables  = 0;
    enable_s = 0.0;
    forever begin
      if (pd === 1'b0) begin
        enable_s = $realtime / TIME_UNITS;
        enables  = enables + 1;
        enabled  = 1'b1;
      end
      else
        enabled = 1'b0;
      @(pd);
    end
  end

  // ------------------------------------------------------------------------------
  // Edge scheduler
  // ------------------------------------------------------------------------------

  // The edge time is kept in seconds as a real and accumulates the random walk,
  // so increments far below the time precision still add up.
  int   seed;
  int   run;
  real  edge_s;
  real  half_period_s;
  real  tank_amplitude;
  logic phase;
  logic buffer_p;
  logic buffer_n;

  initial begin
    seed = SEED;
    run  = 0;
    forever begin
      tank_amplitude = 0.0;
      buffer_p       = 1'b0;
      buffer_n       = 1'b0;
      phase          = 1'b0;
      wait (enabled && enables != run);
      run    = enables;
      edge_s = $realtime / TIME_UNITS;

      while (enabled && enables == run) begin
        half_period_s = 0.5 / frequency(band, vctrl);
        edge_s = edge_s + half_period_s
               + $sqrt(JITTER_COEFFICIENT_S * half_period_s)
                 * real'($dist_normal(seed, 0, NORMAL_SCALE)) / NORMAL_SCALE;
        #(edge_s * TIME_UNITS - $realtime);

        // Each output is written once a half period, to avoid zero-width pulses.
        tank_amplitude = envelope(edge_s - enable_s);
        phase          = !phase;
        buffer_p       = tank_amplitude >= CLOCK_AMPLITUDE_V && phase;
        buffer_n       = tank_amplitude >= CLOCK_AMPLITUDE_V && !phase;
      end
    end
  end

  // ------------------------------------------------------------------------------
  // Outputs
  // ------------------------------------------------------------------------------

  // A power-down clears the outputs at once, ahead of the scheduler's next edge.
  wire running = enabled && enables == run;

  assign outp      = running && buffer_p;
  assign outn      = running && buffer_n;
  assign amplitude = running ? tank_amplitude : 0.0;

endmodule
