* flat extraction of the whole level
.subckt osc_core vss a b c
C0 a vss 10f
C1 b vss 25f
C2 a b 3f
C3 c vss 7 fF
C4 b c 0.05f
C5 xleft/inner vss 100f
C6 a xleft/inner 2f
.ends
