* corner header of the model bench's fixture decks, nominal devices
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.option seed=1 gmin=1e-15
.temp 85
.param vdd=1.8
