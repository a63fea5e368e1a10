// Settled model output at two trim codes over temperature, for the fit check.
`timescale 1ns / 1ps

module vref_model_sweep;

  `include "vref_model_fit.svh"

  logic       pd;
  logic [4:0] trim;
  real        temp_c;
  real        vref;
  logic       seg1, seg2, seg4, seg8a, seg8b, seg8c, pd_n;

  vref_ctrl ctrl (
      .pd(pd), .trim(trim),
      .seg1(seg1), .seg2(seg2), .seg4(seg4),
      .seg8a(seg8a), .seg8b(seg8b), .seg8c(seg8c), .pd_n(pd_n)
  );

  vref_model #(
      .A0_V(FIT_A0_V), .A31_V(FIT_A31_V), .B0_V_PER_K(FIT_B0_V_PER_K), .B31_V_PER_K(FIT_B31_V_PER_K),
      .C0_V_PER_K(FIT_C0_V_PER_K), .C31_V_PER_K(FIT_C31_V_PER_K), .WAKE_S(FIT_WAKE_S)
  ) model (
      .pd(pd), .seg1(seg1), .seg2(seg2), .seg4(seg4),
      .seg8a(seg8a), .seg8b(seg8b), .seg8c(seg8c),
      .temp_c(temp_c), .vref(vref)
  );

  int code_mid;
  int code_trim;
  int codes[2];
  int celsius;

  initial begin
    if (!$value$plusargs("code_mid=%d", code_mid) || !$value$plusargs("code_trim=%d", code_trim)) begin
      $display("ERROR: +code_mid and +code_trim are needed");
      $finish;
    end
    codes[0] = code_mid;
    codes[1] = code_trim;
    temp_c = 27.0;
    foreach (codes[i]) begin
      pd = 1'b1;
      trim = codes[i][4:0];
      #1000;
      pd = 1'b0;

      // Ten wake times leave the settling term far below a microvolt.
      #(10.0 * FIT_WAKE_S * 1e9);
      for (celsius = -20; celsius <= 85; celsius += 5) begin
        temp_c = celsius;
        #100;
        $display("MODEL %0d %0d %.9f", codes[i], celsius, vref);
      end
    end
    $finish;
  end

endmodule
