* stand-in for the kit header: no models, the supply only
.param vdd=1.8
