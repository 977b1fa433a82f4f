// ------------------------------------------------------------------------
// ogbal_tap_1.v   End-of-slice tap cell, ntap1 and ptap1 ties
// ------------------------------------------------------------------------

// type: tap
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : ogbal_tap_1
//   cell_description : Well and substrate tap, no logic
//*****************************************************************

module ogbal_tap_1 ();

	// Timing

	specify
	endspecify

endmodule
`endcelldefine
