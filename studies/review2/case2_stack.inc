.func side(c) {(-0.16 + sqrt(0.0256 + 6*c))/3*1u}

.param cbe=21.4 cbc=16.9 ccs=4.0 count=4
.param c11={count*(cbc + ccs)}
.param cbe2={count*cbe}
.param cb={count*(cbe + 3*cbc)}
.param cmid_b={c11}
.param c12_a={c11 + cbe2/2}
.param c12_b={cmid_b + c11 + cbe2/2}

* BIAS
Vout out 0 dc 1.5 ac 1
Vbase1 base1 0 -0.4
Vmid vmid 0 0.75
Vbase2 vbase2 0 0.35

* STACK A, NO CMID
XQ1a1 mida base1 0 0 npn13G2 Nx=10
XQ1a2 mida base1 0 0 npn13G2 Nx=10
XQ1a3 mida base1 0 0 npn13G2 Nx=10
XQ1a4 mida base1 0 0 npn13G2 Nx=10
XQ2a1 out b2a mida 0 npn13G2 Nx=10
XQ2a2 out b2a mida 0 npn13G2 Nx=10
XQ2a3 out b2a mida 0 npn13G2 Nx=10
XQ2a4 out b2a mida 0 npn13G2 Nx=10
XC12a out mida cap_cmim w={side(c12_a)} l={side(c12_a)}
XCBa b2a 0 cap_cmim w={side(cb)} l={side(cb)}
Lmida vmid mida 1u
Rb2a vbase2 b2a 1Meg

* STACK B, CMID EQUAL TO C11
XQ1b1 midb base1 0 0 npn13G2 Nx=10
XQ1b2 midb base1 0 0 npn13G2 Nx=10
XQ1b3 midb base1 0 0 npn13G2 Nx=10
XQ1b4 midb base1 0 0 npn13G2 Nx=10
XQ2b1 out b2b midb 0 npn13G2 Nx=10
XQ2b2 out b2b midb 0 npn13G2 Nx=10
XQ2b3 out b2b midb 0 npn13G2 Nx=10
XQ2b4 out b2b midb 0 npn13G2 Nx=10
XC12b out midb cap_cmim w={side(c12_b)} l={side(c12_b)}
XCMIDb midb 0 cap_cmim w={side(cmid_b)} l={side(cmid_b)}
XCBb b2b 0 cap_cmim w={side(cb)} l={side(cb)}
Lmidb vmid midb 1u
Rb2b vbase2 b2b 1Meg

.control
set num_threads=1
op
let vce1a = v(mida)
let vce2a = v(out) - v(mida)
let vbe2a = v(b2a) - v(mida)
let vce1b = v(midb)
let vce2b = v(out) - v(midb)
let vbe2b = v(b2b) - v(midb)
echo "result op stack vce1 vce2 vbe2"
echo "result op a $&vce1a $&vce2a $&vbe2a"
echo "result op b $&vce1b $&vce2b $&vbe2b"

ac lin 1 45g 45g
let mid_out_a = mag(v(mida)/v(out))
let b2_mid_a = mag(v(b2a)/v(mida))
let skew_a = (v(out) - v(mida))/v(mida)
let skew_mag_a = mag(skew_a)
let skew_deg_a = 180/pi*cph(skew_a)
let mid_out_b = mag(v(midb)/v(out))
let b2_mid_b = mag(v(b2b)/v(midb))
let skew_b = (v(out) - v(midb))/v(midb)
let skew_mag_b = mag(skew_b)
let skew_deg_b = 180/pi*cph(skew_b)
echo "result ac stack mid/out b2/mid |vce2/vce1| phase_deg"
echo "result ac a $&mid_out_a $&b2_mid_a $&skew_mag_a $&skew_deg_a"
echo "result ac b $&mid_out_b $&b2_mid_b $&skew_mag_b $&skew_deg_b"
.endc
