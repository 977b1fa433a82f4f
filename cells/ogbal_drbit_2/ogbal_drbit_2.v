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

	// delays at 0.0966 ns and 0.0234 pF in ogbal_tt_1p20V_25C.lib, written by ogbal.characterise.specify
	specify
		(D_T => Q_T) = (0.269751, 0.339246);
		(SEL => Q_T) = (0.27351, 0.338883);
		(RACK => Q_T) = (0.276131, 0.332447);
		(D_F => Q_F) = (0.269647, 0.339083);
		(SEL => Q_F) = (0.273485, 0.339153);
		(RACK => Q_F) = (0.275949, 0.331758);
		(D_T => LACK) = (0.46504, 0.320239);
		(D_F => LACK) = (0.464833, 0.320081);
		(SEL => LACK) = (0.465063, 0.324034);
		(RACK => LACK) = (0.458838, 0.326644);
	endspecify

endmodule
`endcelldefine
