* run at ff, 1.82 V, 70 C, res low, cap low
.param vdd=1.82
.param mode=0.0
.param vneg=0.0
