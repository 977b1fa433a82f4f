// ------------------------------------------------------------------------
// specify_case.v   And gate model for the specify generator test
// ------------------------------------------------------------------------

`timescale 1ns/1ps
module case_and2 (A, B, Y);

	input  A, B;
	output Y;

	and (Y, A, B);

endmodule
