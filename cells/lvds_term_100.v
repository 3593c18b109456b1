// Differential termination: two 50 ohm halves from P and N to the centre tap CT, no logic.
module lvds_term_100 (
    inout P,
    inout N,
    inout CT,
    input BIAS,
    inout VDD,
    inout VSS
);
endmodule
