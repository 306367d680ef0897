module small (clk,
    VDD,
    VSS,
    q,
    d);
 input clk;
 inout VDD;
 inout VSS;
 output [1:0] q;
 input [1:0] d;

 wire \held[0] ;
 wire _1_;

 cell_dff \held[0]$_DFF_PP0_  (.Q(\held[0] ),
    .D(d[0]),
    .CLK(clk),
    .QN(),
    .VGND(VSS),
    .VPWR(VDD));
 cell_inv _2_ (.Y(q[0]),
    .A(\held[0] ),
    .VGND(VSS),
    .VPWR(VDD));
 cell_inv _3_ (.A(d[1]),
    .Y(_1_),
    .VGND(VSS),
    .VPWR(VDD));
 cell_inv _4_ (.A(_1_),
    .Y(q[1]),
    .VGND(VSS),
    .VPWR(VDD));
 cell_tap TAP_1 (.VGND(VSS),
    .VPWR(VDD));
endmodule
