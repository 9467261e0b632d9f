// Link path: buf_8 drives the link net into pin A of nand3_2, whose B and C are tied high
module link_path (a, y);
  input a;
  output y;
  wire link;

  sky130_fd_sc_hd__buf_8 udrv (.A(a), .X(link));
  sky130_fd_sc_hd__nand3_2 urcv (.A(link), .B(1'b1), .C(1'b1), .Y(y));
endmodule
