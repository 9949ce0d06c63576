* run at ff, 1.84 V, 70 C, res low, cap low
.param vdd=1.84
.param mode=1.0
.param vneg=0.0
