// ------------------------------------------------------------------------
// ogbal_drread_1.v   Dual-rail read buffer, drive 1
// ------------------------------------------------------------------------

`timescale 1ns/10ps
`celldefine
module ogbal_drread_1 (Q_T, Q_F, RSEL, RI_T, RI_F, RO_T, RO_F);

	input  Q_T, Q_F, RSEL, RI_T, RI_F;
	output RO_T, RO_F;

	wire selected_T, selected_F;

	// read chain, one rail each
	and (selected_T, Q_T, RSEL);
	and (selected_F, Q_F, RSEL);
	or  (RO_T, RI_T, selected_T);
	or  (RO_F, RI_F, selected_F);

endmodule
`endcelldefine
