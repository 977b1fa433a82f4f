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
		(D_T => Q_T) = (0.281969, 0.351927);
		(SEL => Q_T) = (0.2826, 0.348593);
		(RACK => Q_T) = (0.287248, 0.345737);
		(D_F => Q_F) = (0.281949, 0.351901);
		(SEL => Q_F) = (0.282946, 0.350019);
		(RACK => Q_F) = (0.286908, 0.344198);
		(D_T => LACK) = (0.449114, 0.310149);
		(D_F => LACK) = (0.44906, 0.310089);
		(SEL => LACK) = (0.447701, 0.311171);
		(RACK => LACK) = (0.443607, 0.315466);
	endspecify

endmodule
`endcelldefine
