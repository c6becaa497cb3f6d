// Real-number model of the pamsd loop, after Malcovati et al., "Behavioral modeling of switched-capacitor sigma-delta modulators", IEEE TCAS-I 2003, sections II to IV.
`timescale 1ns / 1ps

module pamsd_model #(
  // REFERENCES AND CORNER
  parameter real VCM = 0.6,
  parameter real VREFP = 1.0,
  parameter real VREFN = 0.2,
  parameter real TEMP_C = 27.0,

  // CAPACITORS
  parameter real CS1 = 4.0e-12,
  parameter real CF1 = 8.0e-12,
  parameter real CS2A = 0.25e-12,  // samples y1 against VREFN
  parameter real CS2B = 0.25e-12,  // samples y1 against VCM
  parameter real CF2 = 2.0e-12,
  parameter real T_SETTLE = 1.9e-6,  // phi2e high time, s

  // FIRST OTA
  parameter real OTA1_GAIN = 1.0e9,
  parameter real OTA1_UGF = 1.0e12,  // Hz, phi2 load
  parameter real OTA1_CIN = 0.0,
  parameter real OTA1_SR_RISE = 1.0e15,  // V/s
  parameter real OTA1_SR_FALL = 1.0e15,
  parameter real OTA1_VOS = 0.0,  // v(inp) - v(inn) at OTA1_Y0, chopper state 0
  parameter real OTA1_VOS_S1 = OTA1_VOS,  // the same in chopper state 1
  parameter real OTA1_Y0 = 0.8,
  parameter real OTA1_YMIN = 0.0,
  parameter real OTA1_YMAX = 1.8,
  parameter real OTA1_WHITE = 0.0,  // V/sqrt(Hz), input-referred
  parameter real OTA1_FLICKER = 0.0,  // V^2, density OTA1_FLICKER / f

  // SECOND OTA
  parameter real OTA2_GAIN = 1.0e9,
  parameter real OTA2_UGF = 1.0e12,
  parameter real OTA2_CIN = 0.0,
  parameter real OTA2_SR_RISE = 1.0e15,
  parameter real OTA2_SR_FALL = 1.0e15,
  parameter real OTA2_VOS = 0.0,
  parameter real OTA2_Y0 = 0.6,
  parameter real OTA2_YMIN = 0.0,
  parameter real OTA2_YMAX = 1.8,
  parameter real OTA2_WHITE = 0.0,
  parameter real OTA2_FLICKER = 0.0,

  // COMPARATOR
  parameter real CMP_VOS = 0.0,  // y2 - VCM at which the decision turns to 1

  // FIRST INTEGRATOR TRANSFER ERROR
  // Charge that the switches inject or leak at the first virtual ground, as an error on the y1
  // step, in powers of x = (vin - VCM) / (VREFP - VCM).
  parameter real INT1_ERR_D0_C0 = 0.0,
  parameter real INT1_ERR_D0_C1 = 0.0,
  parameter real INT1_ERR_D0_C2 = 0.0,
  parameter real INT1_ERR_D1_C0 = 0.0,
  parameter real INT1_ERR_D1_C1 = 0.0,
  parameter real INT1_ERR_D1_C2 = 0.0,
  parameter real INT1_ERR_S1_D0_C0 = INT1_ERR_D0_C0,  // chopper state 1
  parameter real INT1_ERR_S1_D0_C1 = INT1_ERR_D0_C1,
  parameter real INT1_ERR_S1_D0_C2 = INT1_ERR_D0_C2,
  parameter real INT1_ERR_S1_D1_C0 = INT1_ERR_D1_C0,
  parameter real INT1_ERR_S1_D1_C1 = INT1_ERR_D1_C1,
  parameter real INT1_ERR_S1_D1_C2 = INT1_ERR_D1_C2,

  // CHOPPER
  // OTA1's pair and mirror change places in the gap after each phi1 while the loop runs, so their
  // offset and flicker noise change sign, and each transfer runs in a new state. State 0 in reset,
  // in test and with CHOP low.
  parameter bit CHOP = 1'b0,

  // RESET
  parameter real Y1_RESET = 0.6,  // at the first strobe after a release
  parameter real Y2_RESET = 0.6,

  // NOISE
  parameter bit NOISE = 1'b1,
  parameter integer SEED = 1
) (
  input  logic clk,
  input  logic rst_n,
  input  logic test,
  input  real  vin,
  output logic bs,
  output real  y1,
  output real  y2
);

  localparam real PI = 3.14159265358979;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real FS = 256.0e3;
  localparam integer POLES = 12;  // flicker, two Lorentzians a decade from 0.3 Hz
  localparam real POLE_LOW = 0.3;
  localparam real POLE_RATIO = 3.16227766;

  // DERIVED CONSTANTS
  localparam real KT = BOLTZMANN * (TEMP_C + 273.15);
  localparam real CS2 = CS2A + CS2B;
  localparam real BETA1 = CF1 / (CF1 + CS1 + OTA1_CIN);
  localparam real BETA2 = CF2 / (CF2 + CS2 + OTA2_CIN);
  localparam real TAU1 = 1.0 / (2.0 * PI * BETA1 * OTA1_UGF);
  localparam real TAU2 = 1.0 / (2.0 * PI * BETA2 * OTA2_UGF);

  // Sampled noise: kT/C in both phases, and the OTA's white noise over its closed-loop bandwidth
  localparam real KTC1_RMS = $sqrt(2.0 * KT / CS1);
  localparam real KTC2_RMS = $sqrt(2.0 * KT / CS2);
  localparam real WHITE1_RMS = OTA1_WHITE * $sqrt(PI / 2.0 * BETA1 * OTA1_UGF);
  localparam real WHITE2_RMS = OTA2_WHITE * $sqrt(PI / 2.0 * BETA2 * OTA2_UGF);

  // Lorentzians spaced by POLE_RATIO sum to K / f when each holds K ln(POLE_RATIO)
  localparam real FLICKER1_RMS = $sqrt(OTA1_FLICKER * $ln(POLE_RATIO));
  localparam real FLICKER2_RMS = $sqrt(OTA2_FLICKER * $ln(POLE_RATIO));

  integer seed = SEED;
  real flicker1 [POLES];
  real flicker2 [POLES];
  real pole_a [POLES];

  // clkgen's enable, as its flip-flops sample rst_n and test at the clk fall
  logic run, tm, late1, late2, armed;
  wire halt = !(run && !tm && !late2);

  real vin_sampled, y1_sampled;
  logic chopper;  // chopper state
  real flicker_held1;  // OTA1's flicker noise as the last transfer left it
  real offset_held1;  // OTA1's input offset that y1 has settled to

  // one draw of unit variance from the seeded sequence
  function automatic real gauss();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // next value of both Lorentzian banks, as their sums
  task automatic advance_flicker(output real sum1, output real sum2);
    sum1 = 0.0;
    sum2 = 0.0;
    for (int k = 0; k < POLES; k++) begin
      flicker1[k] = pole_a[k] * flicker1[k] + $sqrt(1.0 - pole_a[k] ** 2) * FLICKER1_RMS * gauss();
      flicker2[k] = pole_a[k] * flicker2[k] + $sqrt(1.0 - pole_a[k] ** 2) * FLICKER2_RMS * gauss();
      sum1 += flicker1[k];
      sum2 += flicker2[k];
    end
  endtask

  // Output after a phase of length T_SETTLE from start towards target, slewing at rise or fall
  // while the linear response would be faster
  function automatic real settle(input real start, input real target, input real tau, input real rise,
                                 input real fall);
    real step = target - start;
    real sign = (step > 0.0) ? 1.0 : -1.0;
    real rate = (step > 0.0) ? rise : fall;
    real slewing = sign * step / rate - tau;
    if (slewing <= 0.0) return target - step * $exp(-T_SETTLE / tau);
    if (slewing >= T_SETTLE) return start + sign * rate * T_SETTLE;
    return target - sign * rate * tau * $exp(-(T_SETTLE - slewing) / tau);
  endfunction

  function automatic real clip(input real value, input real low, input real high);
    return (value < low) ? low : (value > high) ? high : value;
  endfunction

  // Settled output of a delaying integrator whose OTA has finite gain and an input offset vos.
  // Charge on the virtual ground, with e = vg - VREFN = -(vos + (y - y0) / gain):
  //   cf y_b = cf y_a + q - cs vdac + (cf + cin + cs) e_b - (cf + cin) e_a
  function automatic real transfer(input real y_a, input real q, input real vdac, input real vos,
                                   input real cs, input real cf, input real cin, input real gain,
                                   input real y0);
    real e_a = -(vos + (y_a - y0) / gain);
    return (cf * y_a + q - cs * vdac - (cf + cin + cs) * vos + (cf + cin + cs) * y0 / gain
            - (cf + cin) * e_a) / (cf + (cf + cin + cs) / gain);
  endfunction

  function automatic real int1_error(input logic d, input logic state, input real v);
    real x = (v - VCM) / (VREFP - VCM);
    if (state)
      return d ? INT1_ERR_S1_D1_C0 + x * (INT1_ERR_S1_D1_C1 + x * INT1_ERR_S1_D1_C2)
               : INT1_ERR_S1_D0_C0 + x * (INT1_ERR_S1_D0_C1 + x * INT1_ERR_S1_D0_C2);
    return d ? INT1_ERR_D1_C0 + x * (INT1_ERR_D1_C1 + x * INT1_ERR_D1_C2)
             : INT1_ERR_D0_C0 + x * (INT1_ERR_D0_C1 + x * INT1_ERR_D0_C2);
  endfunction

  // OTA1's input offset in a chopper state, with the flicker noise that changes sign with it
  function automatic real ota1_offset(input logic state, input real flicker);
    return state ? OTA1_VOS_S1 - flicker : OTA1_VOS + flicker;
  endfunction

  // While int1 holds, the charge on its virtual-ground node stays, so a change of OTA1's offset
  // moves y1 by (CF1 + OTA1_CIN) / CF1 of it. A transfer then starts from the moved y1.
  task automatic track_offset(input real offset);
    y1 = clip(y1 - (offset - offset_held1) * (CF1 + OTA1_CIN) / CF1, OTA1_YMIN, OTA1_YMAX);
    offset_held1 = offset;
  endtask

  initial begin
    for (int k = 0; k < POLES; k++) begin
      pole_a[k] = $exp(-2.0 * PI * POLE_LOW * POLE_RATIO ** k / FS);
      flicker1[k] = NOISE ? FLICKER1_RMS * gauss() : 0.0;
      flicker2[k] = NOISE ? FLICKER2_RMS * gauss() : 0.0;
    end
    {run, tm, late1, late2, armed, chopper} = '0;
    flicker_held1 = 0.0;
    for (int k = 0; k < POLES; k++) flicker_held1 += flicker1[k];
    offset_held1 = ota1_offset(1'b0, flicker_held1);
    y1 = Y1_RESET;
    y2 = Y2_RESET;
    bs = 1'b0;
  end

  // ENABLE
  always @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run <= 1'b0;
      tm <= 1'b0;
      late2 <= 1'b0;
    end else begin
      run <= 1'b1;
      tm <= test;
      late2 <= late1;
    end
  end

  always @(posedge clk or negedge rst_n)
    if (!rst_n) late1 <= 1'b0;
    else late1 <= tm;

  // PHI1: strobe
  always @(posedge clk) begin
    #1;
    if (!halt) begin
      bs = (y2 - VCM) > CMP_VOS;
      armed = 1'b1;
    end
  end

  // PHI2: chopper toggle, then charge transfer in both integrators
  // int2 has taken y1 at the end of phi1, before the toggle moves it.
  always @(negedge clk) begin
    real vdac, q1, q2, vn1, vn2, flicker_sum1, flicker_sum2, target1, target2, next1, next2;
    vin_sampled = vin;
    y1_sampled = y1;
    #1;
    if (halt) begin
      armed = 1'b0;
    end else if (armed) begin
      vdac = (bs ? VREFP : VREFN) - VREFN;
      vn1 = 0.0;
      vn2 = 0.0;
      q1 = CS1 * (vin_sampled - VREFN);
      q2 = CS2A * (y1_sampled - VREFN) + CS2B * (y1_sampled - VCM);
      if (NOISE) begin
        q1 += CS1 * KTC1_RMS * gauss();
        q2 += CS2 * KTC2_RMS * gauss();
        advance_flicker(flicker_sum1, flicker_sum2);
        flicker_held1 = flicker_sum1;
        vn1 = WHITE1_RMS * gauss();
        vn2 = WHITE2_RMS * gauss() + flicker_sum2;
      end

      if (CHOP) chopper = !chopper;
      track_offset(ota1_offset(chopper, flicker_held1));
      target1 = transfer(y1, q1, vdac, offset_held1 + vn1, CS1, CF1, OTA1_CIN, OTA1_GAIN, OTA1_Y0);
      next1 = settle(y1, target1, TAU1, OTA1_SR_RISE, OTA1_SR_FALL) + int1_error(bs, chopper, vin_sampled);
      target2 = transfer(y2, q2, vdac, OTA2_VOS + vn2, CS2, CF2, OTA2_CIN, OTA2_GAIN, OTA2_Y0);
      next2 = settle(y2, target2, TAU2, OTA2_SR_RISE, OTA2_SR_FALL);
      y1 = clip(next1, OTA1_YMIN, OTA1_YMAX);
      y2 = clip(next2, OTA2_YMIN, OTA2_YMAX);
    end
  end

  // RESET
  always @(posedge halt or negedge clk) begin
    #2;
    if (halt) begin
      y1 = Y1_RESET;
      y2 = Y2_RESET;
      bs = 1'b0;
      armed = 1'b0;
      chopper = 1'b0;
      offset_held1 = ota1_offset(1'b0, flicker_held1);
    end
  end

endmodule
