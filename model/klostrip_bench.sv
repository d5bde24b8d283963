// Klostrip channel model testbench
`timescale 1ns / 1ps

module klostrip_bench;

  // Parameters of the corner, written by scripts/model.py
  `include "klostrip_params.svh"

  localparam real ELECTRON = 1.602176634e-19;
  localparam real FINE = 1.0e-9;
  localparam real COARSE = 5.0e-9;
  localparam real SLOW = 20.0e-9;
  localparam real TAU_FAST = 10.0e-9;
  localparam real TAU_SLOW = 1.0e-6;

  logic tick = 1'b0;
  logic strobe = 1'b0;
  logic noise_on = 1'b0;
  real dt = FINE;
  real i_in = 0.0;
  real shp, out;
  real now = 0.0;

  // Chamber current still flowing from earlier hits
  real fast_amp = 0.0;
  real slow_amp = 0.0;

  klostrip_channel #(
      .PRE_RF(PRE_RF), .PRE_TAU_F(PRE_TAU_F), .PRE_TAU_R(PRE_TAU_R), .PRE_TAU_R2(PRE_TAU_R2),
      .PRE_TAU_ZERO(PRE_TAU_ZERO), .PRE_TAU_POLE(PRE_TAU_POLE), .PRE_CLAMP(PRE_CLAMP),
      .NOISE_I(NOISE_I), .NOISE_E(NOISE_E), .C_IN(C_IN), .SEED(SEED),
      .TAIL_GAIN(TAIL_GAIN), .TAIL_TAU_ZERO(TAIL_TAU_ZERO), .TAIL_TAU_POLE(TAIL_TAU_POLE),
      .TAIL_TAU_B(TAIL_TAU_B), .TAIL_WEIGHT(TAIL_WEIGHT), .TAIL_TAU_OUT(TAIL_TAU_OUT),
      .INT1_GAIN(INT1_GAIN), .INT1_TAU(INT1_TAU), .INT1_TAU_OUT(INT1_TAU_OUT),
      .INT2_GAIN(INT2_GAIN), .INT2_TAU(INT2_TAU), .INT2_TAU_OUT(INT2_TAU_OUT),
      .SHP_BASE(SHP_BASE), .SHP_CURVE(SHP_CURVE),
      .HOLD_PEDESTAL(HOLD_PEDESTAL), .HOLD_DROOP(HOLD_DROOP), .HOLD_TAU_TRACK(HOLD_TAU_TRACK)
  ) dut (
      .tick(tick), .dt(dt), .i_in(i_in), .strobe(strobe), .noise_on(noise_on),
      .shp(shp), .out(out)
  );

  // Advance one step, with the chamber current averaged over it so that coarse steps keep the charge
  task automatic advance(input real step, input real delta_charge);
    real decay_fast, decay_slow;
    decay_fast = $exp(-step / TAU_FAST);
    decay_slow = $exp(-step / TAU_SLOW);
    dt = step;
    i_in = delta_charge / step
        + (fast_amp * TAU_FAST * (1.0 - decay_fast) + slow_amp * TAU_SLOW * (1.0 - decay_slow)) / step;
    fast_amp = fast_amp * decay_fast;
    slow_amp = slow_amp * decay_slow;
    #(step * 1.0e9) tick = ~tick;
    now = now + step;
    if (shp != shp || out != out) $fatal(1, "model output is not a number at %g s", now);
  endtask

  // Start a chamber hit of charge q, split equally between the fast and the slow part
  task automatic chamber_hit(input real q);
    fast_amp = fast_amp + 0.5 * q / TAU_FAST;
    slow_amp = slow_amp + 0.5 * q / TAU_SLOW;
  endtask

  // Run for a while at the fine step
  task automatic idle(input real length);
    real stop;
    stop = now + length;
    while (now < stop - 0.5 * FINE) advance(FINE, 0.0);
  endtask

  // Peak of shp above its baseline within a window after a delta charge or a chamber hit, and its time
  task automatic pulse_peak(input real q, input logic chamber, input real window,
                            output real height, output real peak_time);
    real start, top;
    start = now;
    top = shp;
    peak_time = 0.0;
    if (chamber) chamber_hit(q);
    else advance(FINE, q);
    while (now < start + window) begin
      advance(FINE, 0.0);
      if (shp > top) begin
        top = shp;
        peak_time = now - start;
      end
    end
    height = top - SHP_BASE;
  endtask

  real charge, full_scale, height, peak_time, held, quiet_out;
  integer count, k;

  initial begin
    if (!$value$plusargs("fs=%f", full_scale)) full_scale = FULL_SCALE;

    // Settle, and check that the model rests at its baseline
    idle(2.0e-6);
    if (shp != SHP_BASE) $fatal(1, "shp rests at %g V, not at its baseline %g V", shp, SHP_BASE);

    if ($test$plusargs("pulse")) begin
      if (!$value$plusargs("charge=%f", charge)) $fatal(1, "+charge= is missing");
      pulse_peak(charge, 1'b0, 3.0e-6, height, peak_time);
      $display("model_peak_v = %.6g", height);
      $display("model_peak_ns = %.4g", peak_time * 1e9);
      $display("model_gain_mv_fc = %.6g", height * 1e3 / (charge * 1e15));

      // Check the return to the baseline within 0.1 percent of full scale
      idle(7.0e-6);
      if ((shp - SHP_BASE) > 1.0e-3 * full_scale || (SHP_BASE - shp) > 1.0e-3 * full_scale)
        $fatal(1, "shp is %g V off its baseline 10 us after the pulse", shp - SHP_BASE);

      // Hold on the baseline for the pedestal, then at the peak of the same pulse
      strobe = 1'b1;
      idle(2.0e-6);
      quiet_out = out;
      strobe = 1'b0;
      idle(2.0e-6);
      advance(FINE, charge);
      idle(peak_time - FINE);
      strobe = 1'b1;
      idle(10.0e-6);
      held = out - quiet_out;
      $display("model_held_v = %.6g", held);
      $display("model_hold_err_pct = %.4g", (held - height) * 100.0 / full_scale);
      if ((held - height) > 0.01 * full_scale || (height - held) > 0.01 * full_scale)
        $fatal(1, "held step %g V against a peak of %g V", held, height);
    end

    if ($test$plusargs("linearity")) begin
      real q_max;
      if (!$value$plusargs("charge=%f", q_max)) $fatal(1, "+charge= is missing");
      if (!$value$plusargs("count=%d", count)) count = 30;
      for (k = 0; k <= count; k = k + 1) begin
        charge = q_max * k / count;
        pulse_peak(charge, 1'b0, 3.0e-6, height, peak_time);
        $display("lin_q_%0d = %.6g", k, charge);
        $display("lin_a_%0d = %.6g", k, height);
        idle(12.0e-6);
      end
    end

    if ($test$plusargs("noise")) begin
      real length, sum, sum_sq, rms, volts_per_e;
      integer samples;
      if (!$value$plusargs("charge=%f", charge)) $fatal(1, "+charge= is missing");
      if (!$value$plusargs("length=%f", length)) length = 500.0e-6;
      pulse_peak(charge, 1'b0, 3.0e-6, height, peak_time);
      volts_per_e = height * ELECTRON / charge;
      idle(10.0e-6);

      // Sample shp every 10 ns once the noise has filled the shaper
      noise_on = 1'b1;
      idle(5.0e-6);
      sum = 0.0;
      sum_sq = 0.0;
      samples = 0;
      while (samples * 10.0e-9 < length) begin
        idle(10.0e-9);
        sum = sum + (shp - SHP_BASE);
        sum_sq = sum_sq + (shp - SHP_BASE) * (shp - SHP_BASE);
        samples = samples + 1;
      end
      rms = $sqrt(sum_sq / samples - (sum / samples) * (sum / samples));
      $display("model_noise_uv = %.5g", rms * 1e6);
      $display("model_enc_e = %.5g", rms / volts_per_e);
    end

    if ($test$plusargs("pileup")) begin
      string record;
      real rate, next_hit, start, strobe_at, release_at, isolated, hit_at, strobed_at, level;
      integer hits, state, file;
      if (!$value$plusargs("charge=%f", charge)) $fatal(1, "+charge= is missing");
      if (!$value$plusargs("record=%s", record)) $fatal(1, "+record= is missing");
      if (!$value$plusargs("rate=%f", rate)) rate = 100.0e3;
      if (!$value$plusargs("hits=%d", hits)) hits = 10000;
      state = SEED;
      file = $fopen(record, "w");
      if (file == 0) $fatal(1, "cannot write the pile-up record %0s", record);

      // Scale the charge so that an isolated hit peaks at full scale
      pulse_peak(charge, 1'b1, 3.0e-6, isolated, peak_time);
      if ($test$plusargs("full")) charge = charge * full_scale / isolated;
      idle(20.0e-6);

      // Record the isolated hit every 5 ns for 10 us, and find its peak at the fine step
      chamber_hit(charge);
      start = now;
      isolated = 0.0;
      $fdisplay(file, "pulse 0 %.6e", shp - SHP_BASE);
      for (k = 1; k <= 10000; k = k + 1) begin
        advance(FINE, 0.0);
        level = shp - SHP_BASE;
        if (level > isolated) begin
          isolated = level;
          peak_time = now - start;
        end
        if (k % 5 == 0) $fdisplay(file, "pulse %.6e %.6e", now - start, level);
      end
      idle(10.0e-6);
      strobe = 1'b1;
      idle(1.0e-6);
      quiet_out = out;
      strobe = 1'b0;
      $fdisplay(file, "full_scale %.6g", full_scale);
      $fdisplay(file, "rate %.6g", rate);
      $fdisplay(file, "isolated_v %.6g", isolated);
      $fdisplay(file, "peak_ns %.4g", peak_time * 1e9);
      $display("pileup_isolated_v = %.6g", isolated);
      $display("pileup_peak_ns = %.4g", peak_time * 1e9);

      // Poisson hits at the fine step while a pulse shapes, coarse on the tails, slow on their ends
      next_hit = now + 1.0e-6;
      strobe_at = -1.0;
      release_at = -1.0;
      for (k = 0; k < hits; k = k + 1) begin
        while (now < next_hit - 0.5 * FINE) begin
          if (strobe_at > 0.0 && now >= strobe_at - 0.5 * FINE) begin
            strobe = 1'b1;
            strobed_at = now;
            strobe_at = -1.0;
            release_at = now + 500.0e-9;
          end
          if (release_at > 0.0 && now >= release_at - 0.5 * FINE) begin
            $fdisplay(file, "held %.10e %.10e %.6e", hit_at, strobed_at, out - quiet_out);
            strobe = 1'b0;
            release_at = -1.0;
          end
          if (now - start < 0.6e-6 || next_hit - now < COARSE + FINE || strobe_at > 0.0 || release_at > 0.0)
            advance(FINE, 0.0);
          else if (now - start < 3.0e-6 || next_hit - now < SLOW + COARSE)
            advance(COARSE, 0.0);
          else
            advance(SLOW, 0.0);
        end
        $fdisplay(file, "hit %.10e %.6e", now, shp - SHP_BASE);
        start = now;
        chamber_hit(charge);
        if (strobe_at < 0.0 && release_at < 0.0) begin
          strobe_at = now + peak_time;
          hit_at = now;
        end
        next_hit = now + FINE * $rtoi(-$ln(($unsigned($random(state)) + 1.0) / 4294967297.0) / rate / FINE + 1.0);
      end
      $fclose(file);
      $display("pileup_hits = %0d", hits);
    end

    $finish;
  end

endmodule
