* run at tt, 1.8 V, 0 C
.option seed=1 klu
.temp 0
