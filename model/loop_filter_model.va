// Behavioural loop filter
`include "disciplines.vams"

module loop_filter_model(vtune, vss);
    inout vtune, vss;
    electrical vtune, vss, zero;

    parameter real r = 12.7e3 from (0:inf);
    parameter real c1 = 37e-12 from (0:inf);
    parameter real c2 = 1.0e-12 from (0:inf);

    analog begin
        I(vtune, zero) <+ V(vtune, zero) / r;
        I(zero, vss) <+ c1 * ddt(V(zero, vss));
        I(vtune, vss) <+ c2 * ddt(V(vtune, vss));
    end
endmodule
