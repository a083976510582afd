// Testbench of top: z rises after a and falls after b, each with the other held
`timescale 1ns/1ps
module tb;
    reg a = 0, b = 0, c = 0, d = 1;
    wire y, z;

    top dut (.a(a), .b(b), .c(c), .d(d), .y(y), .z(z));

    initial $sdf_annotate("top.sdf", dut);

    initial begin
        $timeformat(-9, 3, "", 0);
        #10 b = 1;
        #10 a = 1;
        #10 c = 1;
        #10 a = 0;
        #10 b = 0;
        #10 $finish;
    end

    always @(a) $display("edge a %t %b", $realtime, a);
    always @(b) $display("edge b %t %b", $realtime, b);
    always @(z) $display("edge z %t %b", $realtime, z);
endmodule
