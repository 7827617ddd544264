// mash11_model: real-number model of the MASH 1-1 modulator

`timescale 1ns/1ps

module mash11_model #(
  parameter real BETA1  = 0.0,   // signed stage-1 pole error (int1_pole's beta_signed)
  parameter real A1_EFF = 0.5,   // stage-1 gain Cs1/Ci1 as measured (int1_pole's a1_eff); nominal 0.5
  parameter real S2_P   = 1.0,   // stage-2 fit from mod_dc (bench/post_mod_dc.py: s2_p, s2_gb, s2_g1, s2_g2)
  parameter real S2_GB  = 1.0,
  parameter real S2_G1  = 0.5,
  parameter real S2_G2  = 0.5,
  parameter real VOS_IN = 0.0,   // input-referred offset, volts differential (cbuf's + (1-g)*OTA1's + injection)
  parameter real VOS_C1 = 0.0,   // comparator offsets, volts differential at v1 and v2
  parameter real VOS_C2 = 0.0,
  parameter real VN_UV  = 0.0,   // input-referred in-band noise, uV rms differential (the noise bench's vn_uv)
  parameter integer SEED = 1
) (
  // the transistor top's ports in its order (spice/mash11.spice); analog pins in volts, ibias in A.
  // vss, vcm and ibias are pins only.
  input real vdd, vss, vinp, vinn, vrefp, vrefn, vcm, ibias,
  input logic clk, rst, short_in,
  output logic d1, d2,
  output logic signed [2:0] d    // D[n] = y1[n-1] + y2[n] - y2[n-1], in {-3,-1,1,3}
);
  localparam real OSR     = 128.0;
  localparam real A1      = 0.5;   // nominal Cs1/Ci1: v1 = A1*VREF*s1
  localparam real A2      = 0.5;   // nominal stage-2 gain: v2 = A2*VREF*s2
  localparam real VCLIP   = 0.5;   // OTA swing: +-0.25 V a side, +-0.5 V differential
  localparam real VDD_MIN = 1.0;   // below the 1.08 V range: no output
  localparam real TD_NS   = 2.0;   // clk rising to d1/d2 (the transistors: within 20 ns)

  // alpha1: the gain error of stage 1, (1 - alpha1) = A1_EFF/A1
  localparam real ALPHA1  = 1.0 - A1_EFF / A1;
  // per-sample input noise: a white sigma whose in-band part (1/OSR of its power) is VN_UV
  localparam real SIGMA_V = VN_UV * 1.0e-6 * $sqrt(OSR);

  real    s1, s2;          // normalised integrator states (v1 = A1*VREF*s1, v2 = A2*VREF*s2)
  real    v1, v2;          // the states in volts, differential, as the comparators see them
  real    x;               // normalised input of the cycle, taken at clk falling
  real    vref;            // VREF = vrefp - vrefn
  real    s1_max, s2_max;  // the clipping levels in normalised units
  integer y1, y2;          // this cycle's decisions, +1 or -1
  integer y1_prev, y2_prev;// the previous cycle's decisions (the cancellation's memory)
  integer seed;            // $dist_normal's state
  integer n_draw;          // one Gaussian draw, in millionths of a sigma (design review R6)
  logic   powered;

  function automatic real clip(input real v, input real lim);
    clip = (v > lim) ? lim : ((v < -lim) ? -lim : v);
  endfunction

  // power-up: integrators empty, no decision made yet (taken as -1, as after rst)
  initial begin
    seed = SEED;
    s1 = 0.0;
    s2 = 0.0;
    y1 = -1;
    y2 = -1;
  end

  // d1, d2 and d are unknown while vdd is under VDD_MIN or vrefp is not above vrefn
  always @* begin
    vref    = vrefp - vrefn;
    powered = (vdd >= VDD_MIN) && (vref > 0.0);
    v1      = A1 * vref * s1;
    v2      = A2 * vref * s2;
  end

  // rst rising: clear both integrators, outputs to the reset decisions at once. The comparators go
  // on deciding on the cleared states while rst is high, so d1 and d2 stay known (0 with offsets
  // >= 0).
  always @(posedge rst) begin
    s1 = 0.0;
    s2 = 0.0;
    y1 = -1;
    y2 = -1;
    d1 <= powered ? 1'b0 : 1'bx;
    d2 <= powered ? 1'b0 : 1'bx;
    d  <= powered ? -3'sd1 : 3'bx;
  end

  // clk rising (start of phi1): both comparators decide on the states left by the last phi2; the
  // cancellation takes the new y2. The outputs follow TD_NS later: sample them on clk falling.
  always @(posedge clk) begin
    y1_prev = y1;
    y2_prev = y2;
    y1 = (v1 > VOS_C1) ? 1 : -1;    // y1[n] = sgn(v1[n] - VOS_C1)
    y2 = (v2 > VOS_C2) ? 1 : -1;    // y2[n] = sgn(v2[n] - VOS_C2)
    if (!powered) begin
      d1 <= #(TD_NS) 1'bx;
      d2 <= #(TD_NS) 1'bx;
      d  <= #(TD_NS) 3'bx;
    end else begin
      d1 <= #(TD_NS) (y1 > 0);
      d2 <= #(TD_NS) (y2 > 0);
      d  <= #(TD_NS) y1_prev + y2 - y2_prev;   // D[n] = y1[n-1] + y2[n] - y2[n-1]
    end
  end

  // clk falling (start of phi2): take the input, integrate both stages (or hold them cleared)
  always @(negedge clk) begin
    n_draw = $dist_normal(seed, 0, 1000000);
    if (rst || !powered) begin
      s1 = 0.0;
      s2 = 0.0;
    end else begin
      // x[n] = (vin + offset + noise)/VREF, taken as the top plates open at the end of phi1; vin = 0
      // when short_in (top plates on vcm), while the offset and noise stay, as they arise in int1
      x = ((short_in ? 0.0 : (vinp - vinn)) + VOS_IN + SIGMA_V * n_draw / 1.0e6) / vref;
      // each state held within +-0.5 V differential (the OTAs' swing, +-0.25 V a side)
      s1_max = VCLIP / (A1 * vref);
      s2_max = VCLIP / (A2 * vref);
      // stage 2 first: it integrates v1[n] as sampled in phi1, before stage 1's update
      // v2[n+1] = p*v2[n] + gb*v1[n] - g1*VREF*y1[n] - g2*VREF*y2[n], divided by A2*VREF
      // (bench/post_mod_dc.py's fit, in volts; nominal p = gb = 1, g1 = g2 = 0.5 give
      // s2[n+1] = s2[n] + (s1[n] - y1[n]) - y2[n])
      s2 = clip(S2_P * s2 + S2_GB * (A1 / A2) * s1 - (S2_G1 / A2) * y1 - (S2_G2 / A2) * y2, s2_max);
      // s1[n+1] = (1-beta1)*s1[n] + (1-alpha1)*(x[n] - y1[n])
      s1 = clip((1.0 - BETA1) * s1 + (1.0 - ALPHA1) * (x - y1), s1_max);
    end
  end
endmodule
