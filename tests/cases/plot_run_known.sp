* run at tt, 1.8 V, 27 C
.param vdd=1.8
.param pin_dbm = 10
.param pin_dbm=4
