// Test input for the model testbench, hand-written near tt, not a fit.
// ------------------------------------------------------------------------------
// model_corner_tt.sv   development corner package of the VCO model
// ------------------------------------------------------------------------------

`timescale 1ns/1fs

package nattankvco_corner;
  localparam string CORNER                  = "tt";
  localparam real   INDUCTANCE_H            = 2.8e-9;
  localparam real   FIXED_CAPACITANCE_F     = 0.9e-12;
  localparam real   BANK_STEP_F             = 30e-15;
  localparam real   VARACTOR_MID_F          = 0.45e-12;
  localparam real   VARACTOR_SWING_F        = 0.15e-12;
  localparam real   VARACTOR_CENTRE_V       = 0.9;
  localparam real   VARACTOR_WIDTH_V        = 0.5;
  localparam real   TAIL_CURRENT_A          = 4.0e-3;
  localparam real   PARALLEL_RESISTANCE_OHM = 460.0;
  localparam real   HEADROOM_V              = 1.35;
  localparam real   WAKE_PULSE_S            = 10e-9;
  localparam real   TAIL_SETTLING_S         = 5e-9;
  localparam real   GROWTH_TIME_S           = 3e-9;
  localparam real   START_AMPLITUDE_V       = 1e-3;
  localparam real   CLOCK_AMPLITUDE_V       = 0.1;
  localparam real   JITTER_COEFFICIENT_S    = 1.2e-28;
endpackage
