.subckt osc_core vss a b c
xleft vss a b cella
xright vss b c cellb
.ends osc_core
