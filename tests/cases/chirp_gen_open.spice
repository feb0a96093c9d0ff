* chirp_gen with every port open, so that a linear core is held against equation (2) with the
* stated loads alone.
.subckt chirp_gen ci_en inj_p inj_n vdd vss
.ends chirp_gen
