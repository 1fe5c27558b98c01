// Behavioural loop filter
`include "disciplines.vams"

// The inner node is a port so that a deck can start it with .ic.
module loop_filter_model(vtune, zero, vss);
    inout vtune, zero, vss;
    electrical vtune, zero, vss;

    parameter real r = 12.7e3 from (0:inf);
    parameter real c1 = 37e-12 from (0:inf);
    parameter real c2 = 1.0e-12 from (0:inf);

    analog begin
        I(vtune, zero) <+ V(vtune, zero) / r;
        I(zero, vss) <+ c1 * ddt(V(zero, vss));
        I(vtune, vss) <+ c2 * ddt(V(vtune, vss));
    end
endmodule
