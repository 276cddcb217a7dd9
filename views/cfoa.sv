// CFOA core stub

// The core is analog and has no behaviour here, so the stub reads no input and drives no output.
/* verilator lint_off UNUSEDSIGNAL */
/* verilator lint_off UNDRIVEN */
module cfoa (
  input  wire INP,
  inout  wire INM,
  output wire OUT,
  input  wire IBIAS,
  input  wire PD,
  inout  wire VDD,
  inout  wire VSS
);
endmodule
/* verilator lint_on UNDRIVEN */
/* verilator lint_on UNUSEDSIGNAL */
