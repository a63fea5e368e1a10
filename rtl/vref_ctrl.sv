// Trim switch decode and power-down drive for the voltage reference.
module vref_ctrl (
    input  logic       pd,
    input  logic [4:0] trim,
    output logic       seg1,
    output logic       seg2,
    output logic       seg4,
    output logic       seg8a,
    output logic       seg8b,
    output logic       seg8c,
    output logic       pd_n
);

  logic [1:0] coarse;  // binary MSBs of the trim code

  assign coarse = trim[4:3];

  // SEGMENT SWITCHES
  // Every segment line is low in power-down, so no switch gate sits at VDD.
  assign {seg4, seg2, seg1} = pd ? 3'b000 : trim[2:0];
  assign seg8a = !pd && coarse >= 2'd1;
  assign seg8b = !pd && coarse >= 2'd2;
  assign seg8c = !pd && coarse >= 2'd3;

  // POWER-DOWN DRIVE
  assign pd_n = ~pd;

endmodule
