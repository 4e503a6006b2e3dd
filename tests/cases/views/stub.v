// a stub with one supply and two signals
module demo (
`ifdef USE_POWER_PINS
    inout  wire VDD,
`endif
    input  wire INP,
    output wire OUTP
);
endmodule
