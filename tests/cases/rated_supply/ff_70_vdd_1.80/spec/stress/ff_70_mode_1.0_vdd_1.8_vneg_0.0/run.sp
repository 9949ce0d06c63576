* run at ff, 1.8 V, 70 C, res low, cap low
.param vdd=1.8
.param mode=1.0
.param vneg=0.0
