.subckt cella gnd p q
C0 p gnd 4f
C1 q gnd 5f
C2 p q 1f
C3 inner gnd 100f
C4 p inner 2f
C5 loose gnd 0.5f $ **FLOATING
.ends
