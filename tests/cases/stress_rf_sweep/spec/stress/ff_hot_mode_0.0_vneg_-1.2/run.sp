* run at ff, 1.98 V, 70 C, res low, cap low
.param vdd=1.98
.param mode=0.0
.param vneg=-1.2
.param vdd=1.98
