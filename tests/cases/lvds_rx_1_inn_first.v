// Test case for tests/test_ports.py: cells/lvds_rx_1.v with INN declared before INP, which must fail.
// LVDS receiver: Q follows the sign of INP - INN, QN its complement.
module lvds_rx_1 (
    input  INN,
    input  INP,
    output Q,
    output QN,
    input  BIAS,
    inout  VDD,
    inout  VSS
);
  assign Q  = (INP ^ INN) ? INP : 1'bx;
  assign QN = (INP ^ INN) ? INN : 1'bx;
endmodule
