* run at ff, 1.98 V, 70 C, res low, cap low
.param vdd=1.98
.param mode=1.0
.param vneg=0
.param vdd=1.98
