// Hand-made test input for netcompare: an escaped name, an alias and an instance over several lines.
`timescale 1ns/1ps

module pair (a, b, y, z);
    input a;
    input b;
    output y;
    output z;

    wire \middle[0] ;  /* brackets in an escaped name */

    ufncl_th22_1 first (.A(a), .B(b), .Y(\middle[0] ));
    ufncl_th22_1 second (
        .A(\middle[0] ),
        .B(b),
        .Y(y)
    );
    ufncl_tap_1 tap ();

    // Two output ports on one net
    assign z = y;
endmodule
