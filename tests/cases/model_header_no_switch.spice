* corner header with no mismatch switch
.option seed=1 gmin=1e-15
.param vdd=1.8
