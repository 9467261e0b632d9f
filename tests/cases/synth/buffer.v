// Buffer for libraries without an inverter

module buffer (
    input b,
    output z
);
    assign z = b;
endmodule
