// ------------------------------------------------------------------------
// ogbal_tap_1.v   Well and substrate tap, no logic
// ------------------------------------------------------------------------

`timescale 1ns/1ps
`celldefine
module ogbal_tap_1 ();

endmodule
`endcelldefine
