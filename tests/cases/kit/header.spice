* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include continuous/parameters.spice
.include continuous/models.spice
.include corners/legacy.spice
.include rescap/res.spice
.option seed=1
.temp 27
