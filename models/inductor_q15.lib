* INDUCTOR WITH Q AT F0
* The default RDC is 1.5 mohm per pH. A TopMetal2 strip 150 um long, 10 um wide
* and 3 um thick is 110 pH by Grover's flat-strip formula, and its 15 squares at
* RSTM2 = 11 mohm/sq (target, SG13G2 Process Specification, section 2.13
* "Resistances, Line Width Deltas, Temperature Coefficients") give 165 mohm.
.subckt ind_q15 a b l=100p q=15 f0=45e9 rdc={l*1.5e9}

* PARALLEL LOSS
* RP is q*w0*l raised a little so that the DC resistance is inside the stated Q.
* It is the larger root of X*RP^2/(X^2+RP^2) = q*(rdc + X^2*RP/(X^2+RP^2)).
.param reactance={6.283185307179586*f0*l}
.param margin={reactance - q*rdc}

* Inputs with no positive root (l, q or f0 not above zero, or rdc at or above
* X/q) set RP to sqrt(-1), a NaN that ngspice rejects, so such an instance never runs.
.param valid={l > 0 && q > 0 && rdc >= 0 && margin > 0}
.param rparallel={valid
+ ? (q*reactance*reactance + reactance*sqrt(q*q*reactance*reactance + 4*q*rdc*margin))/(2*margin)
+ : sqrt(-1)}

* BRANCHES
L1 a mid {l}
RP a mid {rparallel}
RDC mid b {rdc}
.ends
