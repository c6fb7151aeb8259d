* step limit
* ngspice keeps one step limit for a whole transient, so this element bounds the step
* to 1 ns from limit_from on and leaves the tran line's 10 ns before it, while the
* ring rests and can't run.
.model step_limit step_limit unit=1n
vlimit limit_gate 0 pwl(0 0 {limit_from} 0 {limit_from + 1n} 1)
nlimit limit_gate 0 step_limit
