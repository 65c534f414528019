module sum_select (
    input  [3:0] a,
    input  [3:0] b,
    input        cin,
    input        sel,
    output [3:0] y,
    output       cout
);

    wire [3:0] sum;

    assign {cout, sum} = a + b + cin;
    assign y = sel ? sum : a;

endmodule
