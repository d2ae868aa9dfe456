`include "disciplines.vams"

module dublo(tp, tn);
    inout tp, tn;
    electrical tp, tn;
    electrical mid;  // between the coil's inductance and its series resistance

    parameter real l = 9n from (0:inf);       // differential coil inductance
    parameter real r = 13.8 from [0:inf);     // coil series resistance
    parameter real c = 1p from (0:inf);       // tank capacitance at the trim code
    parameter real g = 0 from [0:inf);        // tank loss across the core
    parameter real i = 1m from [0:inf);       // pair current limit
    parameter real vn = 0.1 from (0:inf);     // pair voltage scale

    branch (tp, mid) coil;
    branch (mid, tn) coil_loss;
    branch (tp, tn) core;

    analog begin
        // COIL
        V(coil) <+ l * ddt(I(coil));
        V(coil_loss) <+ r * I(coil_loss);

        // CORE
        I(core) <+ c * ddt(V(core)) + g * V(core) - i * tanh(V(core) / vn);
    end
endmodule
