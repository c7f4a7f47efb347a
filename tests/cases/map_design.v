// arwire test design: a 4-bit ripple-carry adder for mapping onto our Liberty
module full_adder (input a, input b, input carry_in, output sum, output carry_out);
    assign sum = a ^ b ^ carry_in;
    assign carry_out = (a & b) | (carry_in & (a ^ b));
endmodule

module map_design (input [3:0] a, input [3:0] b, input carry_in, output [3:0] sum, output carry_out);
    wire [4:0] carry;

    assign carry[0] = carry_in;
    assign carry_out = carry[4];

    genvar i;
    generate
        for (i = 0; i < 4; i = i + 1) begin : stage
            full_adder adder (.a(a[i]), .b(b[i]), .carry_in(carry[i]), .sum(sum[i]), .carry_out(carry[i + 1]));
        end
    endgenerate
endmodule
