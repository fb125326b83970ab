.subckt cella gnd p q
.ends cella
