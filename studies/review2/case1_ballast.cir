* Case 1, base ballast in the RF path, one npn13G2 Nx=10 at 45 GHz

.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27

.param rs=50 rl=50 vce=0.75

* SERIES BALLAST 0 OHM
Vsig0 src0 0 dc 0 ac 1
Rs0 src0 in0 {rs}
Cblk0 in0 node0 1n
Lfeed0 bias0 node0 1u
Vbb0 bias0 0 0.825
X0 col0 node0 0 0 npn13G2 Nx=10
Lchk0 vcc0 col0 1u
Vcc0 vcc0 0 {vce}
Cout0 col0 out0 1n
Rl0 out0 0 {rl}

* SERIES BALLAST 2 OHM
Vsig2 src2 0 dc 0 ac 1
Rs2 src2 in2 {rs}
Cblk2 in2 node2 1n
Lfeed2 bias2 node2 1u
Vbb2 bias2 0 0.825
Rbal2 node2 base2 2
X2 col2 base2 0 0 npn13G2 Nx=10
Lchk2 vcc2 col2 1u
Vcc2 vcc2 0 {vce}
Cout2 col2 out2 1n
Rl2 out2 0 {rl}

* SERIES BALLAST 700 OHM RPPD
Vsig7 src7 0 dc 0 ac 1
Rs7 src7 in7 {rs}
Cblk7 in7 node7 1n
Lfeed7 bias7 node7 1u
Vbb7 bias7 0 0.825
Xbal7 node7 base7 0 rppd w=1u l=2.45u
X7 col7 base7 0 0 npn13G2 Nx=10
Lchk7 vcc7 col7 1u
Vcc7 vcc7 0 {vce}
Cout7 col7 out7 1n
Rl7 out7 0 {rl}

* SPLIT, 700 OHM RPPD IN THE FEED, 0.5 PF CMIM TO THE BASE
Vsigs srcs 0 dc 0 ac 1
Rss srcs ins {rs}
Xcpl ins bases cap_cmim w=18.2u l=18.2u
Vbbs biass 0 0.825
Xbals biass bases 0 rppd w=1u l=2.45u
Xs cols bases 0 0 npn13G2 Nx=10
Lchks vccs cols 1u
Vccs vccs 0 {vce}
Couts cols outs 1n
Rls outs 0 {rl}

.control
set num_threads=1

* bias each bench to 3 mA collector current
let target = 3m
let vb = vector(4)
let vb[0] = 0.825
let vb[1] = 0.825
let vb[2] = 0.825
let vb[3] = 0.825
repeat 6
  alter vbb0 dc = vb[0]
  alter vbb2 dc = vb[1]
  alter vbb7 dc = vb[2]
  alter vbbs dc = vb[3]
  op
  let ic = vector(4)
  let ic[0] = -i(vcc0)
  let ic[1] = -i(vcc2)
  let ic[2] = -i(vcc7)
  let ic[3] = -i(vccs)
  let vb = vb + 0.03*ln(target/ic)
end
op
let ic0 = -1e3*i(vcc0)
let ic2 = -1e3*i(vcc2)
let ic7 = -1e3*i(vcc7)
let ics = -1e3*i(vccs)
let ib7 = -1e6*i(vbb7)
let ibs = -1e6*i(vbbs)
let drop7 = 1e3*(v(node7) - v(base7))
let drops = 1e3*(v(biass) - v(bases))
let rbal = drops/ibs*1e3
let vbb0 = vb[0]
let vbb2 = vb[1]
let vbb7 = vb[2]
let vbbs = vb[3]
echo "result bench vbb_V ic_mA ib_uA drop_mV"
echo "result 0ohm $&vbb0 $&ic0"
echo "result 2ohm $&vbb2 $&ic2"
echo "result 700ohm $&vbb7 $&ic7 $&ib7 $&drop7"
echo "result split $&vbbs $&ics $&ibs $&drops"
echo "result rppd_dc_ohm $&rbal"

ac lin 1 45g 45g
let s21_0 = db(2*v(out0)/v(src0))
let s21_2 = db(2*v(out2)/v(src2))
let s21_7 = db(2*v(out7)/v(src7))
let s21_s = db(2*v(outs)/v(srcs))
let zin_0 = 50*v(in0)/(v(src0)-v(in0))
let zin_2 = 50*v(in2)/(v(src2)-v(in2))
let zin_7 = 50*v(in7)/(v(src7)-v(in7))
let zin_s = 50*v(ins)/(v(srcs)-v(ins))
let re0 = real(zin_0)
let im0 = imag(zin_0)
let re2 = real(zin_2)
let im2 = imag(zin_2)
let re7 = real(zin_7)
let im7 = imag(zin_7)
let res = real(zin_s)
let ims = imag(zin_s)
echo "result bench s21_dB re_zin_ohm im_zin_ohm"
echo "result 0ohm $&s21_0 $&re0 $&im0"
echo "result 2ohm $&s21_2 $&re2 $&im2"
echo "result 700ohm $&s21_7 $&re7 $&im7"
echo "result split $&s21_s $&res $&ims"
.endc

.end
