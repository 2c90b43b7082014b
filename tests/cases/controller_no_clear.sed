# Deliberate test bug: the flop that drives run loses its clear
1i\
// Deliberate test bug: the flop that drives run has no clear
/\.Q(run),/{n;s/\.RESET_B(clear_n)/.RESET_B(1'b1)/}
