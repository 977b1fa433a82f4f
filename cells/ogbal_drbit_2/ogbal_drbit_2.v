// ------------------------------------------------------------------------
// ogbal_drbit_2.v   WCHB dual-rail storage bit, drive 2
// ------------------------------------------------------------------------

`timescale 1ns/1ps
`celldefine
module ogbal_drbit_2 (D_T, D_F, SEL, RACK, Q_T, Q_F, LACK);

	input  D_T, D_F, SEL, RACK;
	output Q_T, Q_F, LACK;

	// Always blocks, not UDPs as in the kit's models, because Yosys reads
	// no UDP. Each rail starts as x and holds while its inputs disagree.
	reg state_T, state_F;

	// 3-input C-elements
	always @(D_T or SEL or RACK)
		if (D_T == SEL && SEL == RACK)
			state_T = D_T;

	always @(D_F or SEL or RACK)
		if (D_F == SEL && SEL == RACK)
			state_F = D_F;

	buf (Q_T, state_T);
	buf (Q_F, state_F);

	// completion
	nor (LACK, Q_T, Q_F);

endmodule
`endcelldefine
