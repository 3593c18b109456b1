// LVDS receiver: Q follows the sign of INP - INN and is high with equal inputs, QN its complement.
module lvds_rx_1 (
    input  INP,
    input  INN,
    output Q,
    output QN,
    input  BIAS,
    inout  VDD,
    inout  VSS
);
  assign Q  = (INP ^ INN) ? INP : 1'b1;
  assign QN = ~Q;
endmodule
