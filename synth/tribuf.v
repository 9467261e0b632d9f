// Three-state buffers for the proof

// Drive an undefined value while disabled, because tribuf -logic would
// pass the data input through and hide a wrong enable tie.
(* techmap_celltype = "$tribuf" *)
module tribuf_undefined #(parameter WIDTH = 1) (
    input [WIDTH-1:0] A,
    input EN,
    output [WIDTH-1:0] Y
);
    assign Y = EN ? A : {WIDTH{1'bx}};
endmodule
