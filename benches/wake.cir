* WAKE-UP TIMES
* ci_en and nrb_en rise together. ci_en falls at t_CI, and nrb_en after the delay that the datasheet
* publishes for every corner and supply.
.param t_ci = 40u
.param nrb_delay = 230u
