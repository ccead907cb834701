// Real-number model of the Cullalias filter, solved once a phase from the ladder's charge equations.
`timescale 1ns / 1ps

module cullalias_model #(
  // LADDER CAPACITORS, F A SIDE
  // Defaults are the drawn values of the ladder at nominal capacitance.
  parameter real CA1  = 5.5128e-12,
  parameter real CA2  = 9.9032e-12,
  parameter real CA3  = 7.0124e-12,
  parameter real CIN  = 2.0301e-12,
  parameter real C11  = 1.5000e-12,
  parameter real C21  = 1.5503e-12,
  parameter real CB31 = 0.22872e-12,
  parameter real C12  = 2.2168e-12,
  parameter real C32  = 1.5000e-12,
  parameter real C23  = 2.2913e-12,
  parameter real C33  = 1.5000e-12,
  parameter real CB13 = 0.49922e-12,
  parameter real C_GROUND = 30e-15,    // wiring at each virtual ground and its top plates
  parameter real C_LOAD   = 2.4912e-12,  // integrator output load

  // OTA
  // Defaults are the tt figures of the extracted OTA from its block benches.
  parameter real GAIN_DB      = 66.42,   // DC gain at the middle of the swing
  parameter real GAIN_FS_DB   = 66.33,   // lowest DC gain out to 0.3 V differential
  parameter real GM           = 297.9e-6,  // transconductance, S
  parameter real PEAK_CURRENT = 182.2e-6,  // largest output current, A
  parameter real SWING_MARGIN = 0.25,    // output headroom to each rail, V

  // TIMING
  parameter real PHASE_NS = 980.0      // settling time a phase
) (
  input  real  inp,
  input  real  inn,
  output real  outp,
  output real  outn,
  input  logic clk,
  input  logic en,
  output logic ready,
  input  real  vdd,
  input  real  vss
);

  localparam real FULL_SCALE = 0.3;  // differential output swing, V

  logic bias_en, int_rst, run;

  // Differential node voltages: integrator outputs v1, i2, v3 and their virtual grounds g1, g2, g3
  real v1, i2, v3;
  real g1, g2, g3;
  real vin;           // input held by Cin at the end of p2
  real v3_sampled;    // output held by C33 at the end of p2

  // SEQUENCER
  sequencer control (.clk, .en, .bias_en, .int_rst, .run, .ready);

  // OTA
  // Gain falls with the output swing as the cascodes lose headroom, and the output clips
  // SWING_MARGIN from each rail.
  function automatic real gain(input real vout);
    real a0, afs;
    a0  = 10.0 ** (GAIN_DB / 20.0);
    afs = 10.0 ** (GAIN_FS_DB / 20.0);
    return a0 / (1.0 + (a0 / afs - 1.0) * (vout / FULL_SCALE) ** 2);
  endfunction

  function automatic real clip(input real vout);
    real limit;
    limit = vdd - vss - 2.0 * SWING_MARGIN;
    if (vout > limit) return limit;
    if (vout < -limit) return -limit;
    return vout;
  endfunction

  // Output error left after a phase of length PHASE_NS from a step of size step: slew at
  // PEAK_CURRENT into load, then a single pole of time constant load / (beta * GM).
  function automatic real residual(input real step, input real beta, input real load);
    real tau, rate, time_s, slew_time, size;
    tau    = load / (beta * GM);
    rate   = PEAK_CURRENT / load;
    time_s = PHASE_NS * 1e-9;
    size   = step < 0.0 ? -step : step;
    if (size <= rate * tau)
      return step * $exp(-time_s / tau);
    slew_time = size / rate - tau;
    if (slew_time >= time_s)
      return step * (1.0 - rate * time_s / size);
    return step * rate * tau / size * $exp(-(time_s - slew_time) / tau);
  endfunction

  // Feedback factor and load of an integrator in its integrating phase
  function automatic real beta_of(input real ca, input real others);
    return ca / (ca + others + C_GROUND);
  endfunction

  function automatic real load_of(input real ca, input real others, input real extra);
    return C_LOAD + extra + ca * (1.0 - beta_of(ca, others));
  endfunction

  // PHASE 1: V1 AND V3 INTEGRATE
  // Charge at each virtual ground before (end of p2) and after (end of p1). The coupling
  // capacitors CB31 and CB13 tie the two equations, and g = -v / A closes each OTA.
  task automatic phase_one();
    real q1, q3, s1, s3, a1, a3;
    real m11, m12, m21, m22, b1, b3, det;
    real t1, t3;
    q1 = CA1 * (g1 - v1) - CIN * vin + CB31 * (g1 + v3) + C_GROUND * g1;
    q3 = CA3 * (g3 - v3) + C33 * v3_sampled + CB13 * (g3 + v1) + C_GROUND * g3;
    s1 = CA1 + CIN + C11 + C21 + CB31 + C_GROUND;
    s3 = CA3 + C23 + C33 + CB13 + C_GROUND;

    // finite gain, taken at the settled output by three passes
    t1 = v1;
    t3 = v3;
    repeat (3) begin
      a1  = gain(t1);
      a3  = gain(t3);
      m11 = -(s1 / a1 + CA1 + C11);
      m12 = CB31;
      m21 = CB13;
      m22 = -(s3 / a3 + CA3);
      b1  = q1 + C21 * i2;
      b3  = q3 - C23 * i2;
      det = m11 * m22 - m12 * m21;
      t1  = (b1 * m22 - m12 * b3) / det;
      t3  = (m11 * b3 - m21 * b1) / det;
    end

    v1 = clip(t1 + residual(v1 - t1, beta_of(CA1, CIN + C11 + C21 + CB31), load_of(CA1, CIN + C11 + C21 + CB31, C11 + C12 + CB13)));
    v3 = clip(t3 + residual(v3 - t3, beta_of(CA3, C23 + C33 + CB13), load_of(CA3, C23 + C33 + CB13, CB31)));
    g1 = -v1 / gain(v1);
    g3 = -v3 / gain(v3);
  endtask

  // PHASE 2: I2 INTEGRATES, V1 AND V3 HOLD
  // C12 and C32 take the held outputs, which they also load, and C33 samples V3 for the next p1.
  task automatic phase_two();
    real q2, s2, a2, t2;
    q2 = CA2 * (g2 - i2);
    s2 = CA2 + C12 + C32 + C_GROUND;
    t2 = i2;
    repeat (3) begin
      a2 = gain(t2);
      t2 = (q2 - C12 * v1 + C32 * v3) / (-(s2 / a2 + CA2));
    end
    i2 = clip(t2 + residual(i2 - t2, beta_of(CA2, C12 + C32), load_of(CA2, C12 + C32, C21 + C23)));
    g2 = -i2 / gain(i2);
    v3_sampled = v3;
  endtask

  task automatic clear();
    v1 = 0.0;
    i2 = 0.0;
    v3 = 0.0;
    g1 = 0.0;
    g2 = 0.0;
    g3 = 0.0;
    v3_sampled = 0.0;
  endtask

  initial begin
    clear();
    vin = 0.0;
  end

  // CLOCK PHASES
  // p1 follows clk high and p2 clk low, so p1 ends on the falling edge and p2 on the rising one.
  // The phases run from run, so Cin keeps sampling the input while the integrators are held in
  // reset, and the first p1 after the release takes a fresh sample.
  always @(negedge clk or negedge en)
    if (!en || int_rst || !run) clear();
    else phase_one();

  always @(posedge clk or negedge en)
    if (!en || !run) begin
      clear();
      vin = 0.0;
    end else if (int_rst) begin
      clear();
      vin = inp - inn;
    end else begin
      phase_two();
      vin = inp - inn;
    end

  // OUTPUTS
  // Asleep, the OTA outputs are pulled to vss; awake they sit at vdd/2 with V3 across them.
  always_comb
    if (!bias_en) begin
      outp = vss;
      outn = vss;
    end else begin
      outp = (vdd + vss) / 2.0 + v3 / 2.0;
      outn = (vdd + vss) / 2.0 - v3 / 2.0;
    end

endmodule
