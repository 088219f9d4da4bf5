* run at ss, 3.0 V, -40 C
.option warn=1 seed=1 method=gear reltol=1e-4
.temp -40
.end
