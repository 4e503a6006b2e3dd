// furdrv: blackbox of the hard macro, for the netlist that places it
(* blackbox *)
module furdrv (
`ifdef USE_POWER_PINS
    inout  wire VDD,
    inout  wire VSS,
`endif
    input  wire INP,
    input  wire INN,
    output wire OUTP,
    output wire OUTN,
    input  wire VOCM,
    input  wire IBIAS,
    input  wire ENA,
    input  wire TRIM5,
    input  wire TRIM4,
    input  wire TRIM3,
    input  wire TRIM2,
    input  wire TRIM1,
    input  wire TRIM0
);
endmodule
