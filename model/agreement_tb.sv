// ------------------------------------------------------------------------------
// agreement_tb.sv   model frequency, amplitude and t90 at one point
// ------------------------------------------------------------------------------

`timescale 1ns/1fs

module agreement_tb;

  localparam real ENABLE_NS  = 20.0;
  localparam real SETTLE_NS  = 400.0;     // after enable, well past t90
  localparam int  CYCLES     = 2000;
  localparam int  SAMPLES    = 8192;      // amplitude history up to the settling time
  localparam real FRACTION   = 0.9;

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
  // Amplitude history
  // ------------------------------------------------------------------------------

  real sample_time [SAMPLES];
  real sample_value[SAMPLES];
  int  samples;
  bit  recording;

  initial begin
    samples   = 0;
    recording = 1'b1;
  end

  always @(amplitude)
    if (recording) begin
      if (samples == SAMPLES) begin
        $display("agreement_tb: amplitude history is full");
        $fatal(1);
      end
      sample_time[samples]  = $realtime;
      sample_value[samples] = amplitude;
      samples               = samples + 1;
    end

  // ------------------------------------------------------------------------------
  // Run
  // ------------------------------------------------------------------------------

  int  code;
  real final_amplitude;
  real t90_s;
  real first_edge;
  real last_edge;
  real frequency_hz;
  real target;

  initial begin
    if (!$value$plusargs("band=%d", code) || !$value$plusargs("vctrl=%f", vctrl)) begin
      $display("agreement_tb: needs +band=CODE and +vctrl=VOLTS");
      $fatal(1);
    end
    band = code[2:0];
    pd   = 1'b1;

    #(ENABLE_NS) pd = 1'b0;
    #(SETTLE_NS);
    recording       = 1'b0;
    final_amplitude = amplitude;
    if (final_amplitude <= 0.0) begin
      $display("agreement_tb: no amplitude %0.1f ns after enable", SETTLE_NS);
      $fatal(1);
    end

    // t90 between the two history samples around the target
    target = FRACTION * final_amplitude;
    t90_s  = -1.0;
    for (int i = 1; i < samples && t90_s < 0.0; i++)
      if (sample_value[i] >= target)
        t90_s = (sample_time[i - 1] + (target - sample_value[i - 1])
                 * (sample_time[i] - sample_time[i - 1]) / (sample_value[i] - sample_value[i - 1])
                 - ENABLE_NS) * 1e-9;
    if (t90_s < 0.0) begin
      $display("agreement_tb: amplitude never reached %0.3f V", target);
      $fatal(1);
    end

    // mean period over whole cycles of outp
    @(posedge outp) first_edge = $realtime;
    repeat (CYCLES) @(posedge outp);
    last_edge    = $realtime;
    frequency_hz = CYCLES / ((last_edge - first_edge) * 1e-9);

    $display("agreement band=%0d vctrl=%0.6f frequency_hz=%0.9e amplitude_v=%0.6f t90_s=%0.6e",
             band, vctrl, frequency_hz, final_amplitude, t90_s);
    $finish;
  end

endmodule
