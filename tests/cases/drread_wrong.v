// ------------------------------------------------------------------------
// drread_wrong.v   Read buffer model with RSEL left out of RO_F
// ------------------------------------------------------------------------

`timescale 1ns/10ps
module ogbal_drread_1 (Q_T, Q_F, RSEL, RI_T, RI_F, RO_T, RO_F);

	input  Q_T, Q_F, RSEL, RI_T, RI_F;
	output RO_T, RO_F;

	wire selected_T;

	and (selected_T, Q_T, RSEL);
	or  (RO_T, RI_T, selected_T);
	or  (RO_F, RI_F, Q_F);

endmodule
