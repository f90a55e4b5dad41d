* Case 6, emitter strap inductance on 5 x npn13G2 Nx=10 at 45 GHz

.lib cornerHBT.lib hbt_typ
.temp 27

.subckt array col base emit
XQ1 col base emit 0 npn13G2 Nx=10
XQ2 col base emit 0 npn13G2 Nx=10
XQ3 col base emit 0 npn13G2 Nx=10
XQ4 col base emit 0 npn13G2 Nx=10
XQ5 col base emit 0 npn13G2 Nx=10
.ends

* DRIVEN AT THE BASE
Vbase1 base1 0 dc 0.88 ac 1
Vcol1 col1 0 dc 0.75
Xarray1 col1 base1 emit1 array
Lstrap1 emit1 0 1p

* DRIVEN AT THE COLLECTOR
Vbase2 base2 0 dc 0.88
Vcol2 col2 0 dc 0.75 ac 1
Xarray2 col2 base2 emit2 array
Lstrap2 emit2 0 1p

.control
set num_threads=1

* bias to 15 mA, 0.3 mA per emitter
let vb = 0.88
repeat 6
  alter vbase1 dc = vb
  alter vbase2 dc = vb
  op
  let vb = vb + 0.03*ln(15m/(-i(vcol1)))
end
op
let ic = -1e3*i(vcol1)
let ib = -1e6*i(vbase1)
echo "result op vbe $&vb ic_mA $&ic ib_uA $&ib"
echo "result ac l_pH ft_GHz re_zin im_zin msg_dB k mag_dB u_dB re_zin10 im_zin10 gt10_matched_dB gt10_fixed_dB"

foreach lval 0 1 2 5
  alter lstrap1 = {$lval}p
  alter lstrap2 = {$lval}p
  ac lin 1 45g 45g
  let y11 = -i(vbase1)
  let y21 = -i(vcol1)
  let y12 = -i(vbase2)
  let y22 = -i(vcol2)

  let zin = 1/y11
  let rin = real(zin)
  let xin = imag(zin)
  let ft = mag(y21/y11)*45
  let loop = y12*y21
  let k = (2*real(y11)*real(y22) - real(loop))/mag(loop)
  let msg = db(mag(y21)/mag(y12))/2
  let maxgain = msg
  if k > 1
    let maxgain = msg + db(k - sqrt(k*k - 1))/2
  end
  let mason = mag(y21 - y12)^2/(4*(real(y11)*real(y22) - real(y12)*real(y21)))
  let udb = db(mason)/2

* 10 ohm load, source matched at zero strap
  let yload = 0.1
  let yin = y11 - loop/(y22 + yload)
  let zinl = 1/yin
  let rinl = real(zinl)
  let xinl = imag(zinl)
  if $lval = 0
    let gsource = real(yin)
    let bsource = -imag(yin)
    set gs = "$&gsource"
    set bs = "$&bsource"
  end
  let ysource = $gs + j($bs)
  let gainmatched = db(mag(y21/(y22 + yload))^2*real(yload)/real(yin))/2
  let den = (y11 + ysource)*(y22 + yload) - loop
  let gainfixed = db(4*real(ysource)*real(yload)*mag(y21)^2/mag(den)^2)/2
  echo "result ac $lval $&ft $&rin $&xin $&msg $&k $&maxgain $&udb $&rinl $&xinl $&gainmatched $&gainfixed"
end
.endc

.end
