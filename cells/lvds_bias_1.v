// Current bias for the BIAS track: an analog cell with no logic, TRIM0 to TRIM2 are static.
module lvds_bias_1 (
    input TRIM0,
    input TRIM1,
    input TRIM2,
    output BIAS,
    inout VDD,
    inout VSS
);
endmodule
