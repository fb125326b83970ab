.subckt cellb gnd m n
.ends cellb
