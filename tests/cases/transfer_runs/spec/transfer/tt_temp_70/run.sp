* run at tt, 1.8 V, 70 C
.option seed=1 klu
.temp 70
