// Wake-up of the real-number model from power-down, with its duty-cycled supply current.
`timescale 1ns / 1ps
`include "model_params.svh"

module tb_wake;

  localparam real SETTLE = 30e3;   // ns awake before power-down
  localparam real ACTIVE = 20e3;   // ns awake after each wake, for the duty cycle
  localparam real BAND = 0.02;

  logic pd = 1'b0;
  real isnk0, isnk1, isnk2, isnk3, isrc0, isrc1, iptat, atest, iavdd;
  real steady[7], now[7], peak[7];
  real t_last_out, charge, wave_step, least, greatest, worst;
  real asleep = 20e3;              // ns in power-down, +asleep_us= sets it
  integer wave, k, asleep_us;
  logic outside;

  housekeeping_bias_model #(`MODEL_PARAMETERS) dut (
    .pd(pd), .tpd(1'b0),
    .tsel0(1'b0), .tsel1(1'b0), .tsel2(1'b0), .tsel3(1'b0), .tsel4(1'b0), .tsel5(1'b0), .tsel6(1'b0),
    .ptrim(6'd32),
    .isnk0(isnk0), .isnk1(isnk1), .isnk2(isnk2), .isnk3(isnk3), .isrc0(isrc0), .isrc1(isrc1), .iptat(iptat),
    .atest(atest), .iavdd(iavdd)
  );

  always @* begin
    now[0] = isnk0; now[1] = isnk1; now[2] = isnk2; now[3] = isnk3;
    now[4] = isrc0; now[5] = isrc1; now[6] = iptat;
  end

  initial begin
    wave = 0;
    if ($test$plusargs("wave")) wave = $fopen("model_wake.dat", "w");
    if ($value$plusargs("asleep_us=%d", asleep_us)) asleep = asleep_us * 1e3;
    if (asleep <= 0.0) begin
      $display("Error: the power-down must be longer than zero, not %0g ns", asleep);
      $finish;
    end

    // SETTLE, THEN POWER DOWN
    #(SETTLE);
    foreach (steady[k]) steady[k] = now[k];
    for (k = 0; k < 7; k = k + 1)
      if (steady[k] <= 0.0) begin
        $display("Error: output %0d is not flowing before power-down", k);
        $finish;
      end
    pd = 1'b1;
    #(asleep);

    // WAKE
    // The last step at which any output is outside its band around the
    // current before power-down ends the wake-up.
    pd = 1'b0;
    t_last_out = 0.0;
    charge = 0.0;
    foreach (peak[k]) peak[k] = 0.0;
    wave_step = 10.0;
    repeat (int'(ACTIVE / wave_step)) begin
      #(wave_step);
      charge = charge + iavdd * wave_step * 1e-9;
      outside = 1'b0;
      for (k = 0; k < 7; k = k + 1) begin
        if (now[k] > peak[k]) peak[k] = now[k];
        if (now[k] < steady[k] * (1.0 - BAND) || now[k] > steady[k] * (1.0 + BAND)) outside = 1'b1;
      end
      if (outside) t_last_out = $realtime - SETTLE - asleep;
      if (wave != 0)
        $fdisplay(wave, "%g %g %g %g %g %g %g %g", ($realtime - SETTLE - asleep) * 1e-3,
                  isnk0 * 1e6, isnk1 * 1e6, isnk2 * 1e6, isnk3 * 1e6, isrc0 * 1e6, isrc1 * 1e6, iptat * 1e6);
    end
    if (outside) begin
      $display("Error: an output is still outside its band %0g us after wake", ACTIVE * 1e-3);
      $finish;
    end

    // FIGURES
    $display("model_wake_us = %.4f", t_last_out * 1e-3);
    least = steady[0];
    greatest = steady[0];
    for (k = 1; k < 6; k = k + 1) begin
      if (steady[k] < least) least = steady[k];
      if (steady[k] > greatest) greatest = steady[k];
    end
    worst = 0.0;
    for (k = 0; k < 7; k = k + 1) begin
      $display("model_peak_ratio_%s = %.4f", name(k), peak[k] / steady[k]);
      if (peak[k] / steady[k] > worst) worst = peak[k] / steady[k];
    end
    $display("model_peak_ratio = %.4f", worst);
    $display("output_least_ua = %.5f", least * 1e6);
    $display("output_greatest_ua = %.5f", greatest * 1e6);
    $display("ptat_ua = %.5f", steady[6] * 1e6);
    $display("active_supply_ua = %.4f", iavdd * 1e6);
    $display("powerdown_supply_na = %.4f", dut.I_POWERDOWN * 1e9);
    $display("duty_1_pct_ua = %.4f", average(0.01) * 1e6);
    $display("duty_10_pct_ua = %.4f", average(0.10) * 1e6);
    $display("duty_100_pct_ua = %.4f", iavdd * 1e6);
    if (wave != 0) $fclose(wave);
    $finish;
  end

  function automatic string name(input integer index);
    case (index)
      0: return "isnk0";
      1: return "isnk1";
      2: return "isnk2";
      3: return "isnk3";
      4: return "isrc0";
      5: return "isrc1";
      default: return "iptat";
    endcase
  endfunction

  // Average supply current when each wake is followed by ACTIVE awake and
  // the rest of the period is spent in power-down.
  function automatic real average(input real duty);
    real period;
    period = ACTIVE * 1e-9 / duty;
    return (charge + dut.I_POWERDOWN * (period - ACTIVE * 1e-9)) / period;
  endfunction

endmodule
