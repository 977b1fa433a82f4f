// ------------------------------------------------------------------------
// drbit_wrong.v   Storage bit model with RACK left out of Q_F
// ------------------------------------------------------------------------

`timescale 1ns/1ps
module ogbal_drbit_1 (D_T, D_F, SEL, RACK, Q_T, Q_F, LACK);

	input  D_T, D_F, SEL, RACK;
	output Q_T, Q_F, LACK;

	reg state_T, state_F;

	always @(D_T or SEL or RACK)
		if (D_T == SEL && SEL == RACK)
			state_T = D_T;

	always @(D_F or SEL)
		if (D_F == SEL)
			state_F = D_F;

	buf (Q_T, state_T);
	buf (Q_F, state_F);
	nor (LACK, Q_T, Q_F);

endmodule
