.subckt cellb gnd m n
C0 m gnd 6f
C1 n gnd 3e-15
C2 n m 0.02f
.ends
