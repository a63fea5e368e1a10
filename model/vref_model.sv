// Real-number model of the trimmed subthreshold reference, VREF(T) = a + bT - cT ln T.
`timescale 1ns / 1ps

module vref_model #(
    parameter real A0_V       = 0.0,     // a at code 0, VREF extrapolated to 0 K
    parameter real A31_V      = 0.0,     // a at code 31
    parameter real B0_V_PER_K = 0.0,     // b at code 0
    parameter real B31_V_PER_K = 0.0,    // b at code 31
    parameter real C0_V_PER_K = 0.0,     // c at code 0
    parameter real C31_V_PER_K = 0.0,    // c at code 31
    parameter real WAKE_S     = 10e-6,   // pd release to within 1 % of the settled VREF
    parameter real R3_FIXED_OHM = 31.2e3, // five 24 um rppd units
    parameter real R3_LSB_OHM = 250.0,    // one 0.7 um rppd unit with its contacts
    parameter real STEP_NS    = 10.0      // update step of the wake
) (
    input  logic pd,
    input  logic seg1,
    input  logic seg2,
    input  logic seg4,
    input  logic seg8a,
    input  logic seg8b,
    input  logic seg8c,
    input  real  temp_c,
    output real  vref
);

  localparam real KELVIN = 273.15;
  localparam real LN100 = 4.605170186;  // ln(1 / 1 %)

  // R3 FROM THE SEGMENT LINES
  // A high line shorts its segment, so R3 falls and VREF rises with the code.
  function automatic real r3_ohm(input logic [5:0] lines);
    int open_lsb;
    open_lsb = (lines[0] ? 0 : 1) + (lines[1] ? 0 : 2) + (lines[2] ? 0 : 4)
             + (lines[3] ? 0 : 8) + (lines[4] ? 0 : 8) + (lines[5] ? 0 : 8);
    return R3_FIXED_OHM + open_lsb * R3_LSB_OHM;
  endfunction

  // COEFFICIENTS ALONG THE CORE CURRENT, 1/R3
  // R3 sets the PTAT current, so each coefficient is taken at its share of the
  // way from code 0 to code 31 in the conductance of R3. The fits move c by
  // 1.5 to 5 % between the end codes, and a c held fixed put the model 15 mV
  // off at ff, 85 C, so c follows the code as well.
  function automatic real share(input real r3);
    real g0, g31;
    g0  = 1.0 / (R3_FIXED_OHM + 31 * R3_LSB_OHM);
    g31 = 1.0 / R3_FIXED_OHM;
    return (1.0 / r3 - g0) / (g31 - g0);
  endfunction

  function automatic real settled_v(input real celsius, input real r3);
    real t, a, b, c;
    t = celsius + KELVIN;
    a = A0_V + (A31_V - A0_V) * share(r3);
    b = B0_V_PER_K + (B31_V_PER_K - B0_V_PER_K) * share(r3);
    c = C0_V_PER_K + (C31_V_PER_K - C0_V_PER_K) * share(r3);
    return a + b * t - c * t * $ln(t);
  endfunction

  // WAKE
  // After the pd release VREF settles exponentially, with the time constant
  // that puts it within 1 % at WAKE_S.
  real released_ns;
  real tau_ns;

  initial begin
    released_ns = 0.0;
    tau_ns = WAKE_S * 1e9 / LN100;
    vref = 0.0;
  end

  always @(negedge pd) released_ns = $realtime;

  always begin
    #(STEP_NS);
    if (pd !== 1'b0) begin
      vref = 0.0;
    end else begin
      vref = settled_v(temp_c, r3_ohm({seg8c, seg8b, seg8a, seg4, seg2, seg1}))
           * (1.0 - $exp(-($realtime - released_ns) / tau_ns));
    end
  end

endmodule
