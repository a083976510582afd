// Three threshold gates and a kit inverter
module top (a, b, c, d, y, z);
    input a, b, c, d;
    output y, z;
    wire dn, n1;

    sg13g2_inv_1 inv (.A(d), .Y(dn));
    knv_th23_1 vote (.A(b), .B(c), .C(dn), .Y(n1));
    knv_th22_1 pair (.A(a), .B(n1), .Y(y));
    knv_th22_1 meet (.A(a), .B(b), .Y(z));
endmodule
