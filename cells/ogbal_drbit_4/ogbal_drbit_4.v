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
		(D_T => Q_T) = (0.303681, 0.378484);
		(SEL => Q_T) = (0.304549, 0.376245);
		(RACK => Q_T) = (0.315724, 0.376318);
		(D_F => Q_F) = (0.303793, 0.378644);
		(SEL => Q_F) = (0.304694, 0.376574);
		(RACK => Q_F) = (0.315809, 0.376317);
		(D_T => LACK) = (0.527837, 0.371904);
		(D_F => LACK) = (0.528049, 0.372073);
		(SEL => LACK) = (0.526015, 0.372929);
		(RACK => LACK) = (0.525737, 0.384027);
	endspecify

endmodule
`endcelldefine
