// ------------------------------------------------------------------------
// ogbal_drbit_1.v   WCHB dual-rail storage bit, drive 1
// ------------------------------------------------------------------------

`timescale 1ns/1ps
`celldefine
module ogbal_drbit_1 (D_T, D_F, SEL, RACK, Q_T, Q_F, LACK);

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
		(D_T => Q_T) = (0.28206, 0.351984);
		(SEL => Q_T) = (0.282606, 0.348553);
		(RACK => Q_T) = (0.287286, 0.345713);
		(D_F => Q_F) = (0.28204, 0.351958);
		(SEL => Q_F) = (0.282973, 0.349986);
		(RACK => Q_F) = (0.286942, 0.344175);
		(D_T => LACK) = (0.449141, 0.310962);
		(D_F => LACK) = (0.449086, 0.310912);
		(SEL => LACK) = (0.447666, 0.31186);
		(RACK => LACK) = (0.443595, 0.316021);
	endspecify

endmodule
`endcelldefine
