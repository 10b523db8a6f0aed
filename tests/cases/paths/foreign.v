// ----------------------------------------------------------------------
// foreign.v  One instance of a cell outside the Liberty
// ----------------------------------------------------------------------

(* blackbox *)
module test_xor2 (
    input  wire A,
    input  wire B,
    output wire X
);
endmodule

module foreign (
    input  wire a,
    input  wire b,
    output wire y
);

    test_xor2 gate (.A(a), .B(b), .X(y));

endmodule
