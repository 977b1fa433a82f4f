// ------------------------------------------------------------------------
// ogbal_drbit_4.v   WCHB dual-rail storage bit, drive 4
// ------------------------------------------------------------------------

`timescale 1ns/1ps
`celldefine
module ogbal_drbit_4 (D_T, D_F, SEL, RACK, Q_T, Q_F, LACK);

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

	// delays at 0.0966 ns and 0.0234 pF in ogbal_tt_1p20V_25C.lib, written by ogbal.characterise.specify
	specify
		(D_T => Q_T) = (0.303669, 0.378468);
		(SEL => Q_T) = (0.304556, 0.37626);
		(RACK => Q_T) = (0.315722, 0.376331);
		(D_F => Q_F) = (0.303782, 0.378632);
		(SEL => Q_F) = (0.304704, 0.376565);
		(RACK => Q_F) = (0.315807, 0.376309);
		(D_T => LACK) = (0.527848, 0.371484);
		(D_F => LACK) = (0.528061, 0.37166);
		(SEL => LACK) = (0.52614, 0.372632);
		(RACK => LACK) = (0.525865, 0.383664);
	endspecify

endmodule
`endcelldefine
