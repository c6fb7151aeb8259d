`include "disciplines.vams"

// time-step bound for benches, no current at its pins
// The bound is unit times the gate voltage, and there is none while the gate is below 0.5 V.
module step_limit(gate, ref);
  inout gate, ref;
  electrical gate, ref;
  parameter real unit = 1e-9 from (0:inf);

  analog begin
    I(gate, ref) <+ 0;
    if (V(gate, ref) > 0.5)
      $bound_step(unit * V(gate, ref));
  end
endmodule
