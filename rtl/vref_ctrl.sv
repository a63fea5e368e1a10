// Trim switch decode and power-down drivers for the voltage reference.
module vref_ctrl (
    input  logic       pd,
    input  logic [4:0] trim,
    output logic       seg1,
    output logic       seg2,
    output logic       seg4,
    output logic       seg8a,
    output logic       seg8b,
    output logic       seg8c,
    output logic       pd_buf,
    output logic       pd_n
);

  logic [1:0] coarse;  // binary MSBs of the trim code

  assign coarse = trim[4:3];

  // SEGMENT SWITCHES
  assign {seg4, seg2, seg1} = trim[2:0];
  assign seg8a = coarse >= 2'd1;
  assign seg8b = coarse >= 2'd2;
  assign seg8c = coarse >= 2'd3;

  // POWER-DOWN DRIVERS
  assign pd_n   = ~pd;
  assign pd_buf = ~pd_n;

endmodule
