// ------------------------------------------------------------------------
// ogbal_celem2_1.v   Muller C-element, weak keeper, drive 1
// ------------------------------------------------------------------------

// type: celem2
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : ogbal_celem2_1
//   cell_description : 2-input Muller C-element with weak keeper
//*****************************************************************

module ogbal_celem2_1 (A, B, Q);

	output Q;
	input A, B;

	// Function: Q follows A when A == B and holds otherwise; x at power-up.
	// An always block, not a UDP as in the kit, because Yosys reads no UDP.

	reg int_fwire_IQ;

	always @(A or B)
		if (A == B)
			int_fwire_IQ = A;

	buf (Q, int_fwire_IQ);

endmodule
`endcelldefine
