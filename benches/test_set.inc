* test_set: stack_pa between a 50 ohm source and a 50 ohm load at f0, with its
* supplies, bias and networks; point.spice sets pav_dbm and the seed

.include networks.inc
.param vamp={sqrt(8*50*1e-3*pow(10, pav_dbm/10))}

* SOURCE
* The seed is a burst of f0/2 in series with the drive, shaped by one period of a
* raised cosine from t_seed_on, so that little of it falls away from f0/2. Outside
* the burst the source is the plain 50 ohm one; seed_rate = 0 leaves it out.
.param seed_amp={seed_fraction*vamp}
VSRC src 0 SIN(0 {vamp} {f0})
BSEED src seed V={seed_amp}*sin(3.141592653589793*{f0}*(time-{t_seed_on}))
+ *(1-cos(2*3.141592653589793*{seed_rate}*(time-{t_seed_on})))/2
+ *u({seed_rate}*(time-{t_seed_on}))*u(1-{seed_rate}*(time-{t_seed_on}))
RSRC seed ns 50

* LOAD
RLOAD load 0 50
