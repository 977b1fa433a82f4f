// ------------------------------------------------------------------------
// ogbal_celem2_4.v   Muller C-element, weak keeper, drive 4
// ------------------------------------------------------------------------

`timescale 1ns/10ps
`celldefine
module ogbal_celem2_4 (A, B, Q);

	input  A, B;
	output Q;

	// An always block, not a UDP as in the kit's models, because Yosys
	// reads no UDP. Q starts as x and holds while A and B disagree.
	reg state;

	always @(A or B)
		if (A == B)
			state = A;

	buf (Q, state);

endmodule
`endcelldefine
