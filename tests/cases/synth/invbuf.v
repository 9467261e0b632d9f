// Inverter and buffer

module invbuf (
    input a,
    input b,
    output y,
    output z
);
    assign y = ~a;
    assign z = b;
endmodule
