// Hand-made sample in the style of OpenROAD's write_verilog for the netcompare tests, not written by OpenROAD.
module pair (a,
    b,
    y,
    z);
 input a;
 input b;
 output y;
 output z;

 wire [0:0] middle;

 ufncl_th22_1 first (.A(a),
    .B(b),
    .Y(middle[0]));
 ufncl_th22_1 second (.A(middle[0]),
    .B(b),
    .Y(z));
 assign y = z;
endmodule
