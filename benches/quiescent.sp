* scoutpa quiescent current from -40 to 125 C, no RF
.include nominal.inc
.include ../design/scoutpa.sp
.include resistors.inc

* rshunt gives every node a 1 Tohm path to ground, without which an npn13G2 of the replica bank stalled the
* operating point of the extracted core at some corners and mismatch samples
* sparse solver: klu lost the operating point of the planted rref fault at fast, and a 100 gohm shunt
* that mended that lost the clean bench at slow
.options method=gear reltol=1e-5 abstol=1e-12 rshunt=1e12

* normal mode
VCC vcc 0 {vdd}
VVBC vbcsource 0 {vbc}
RVBC vbcsource vbc 1k
XNORMAL rfin rfout vbc 0 vpd itest vcc 0 scoutpa
RIN rfin 0 50
ROUT rfout 0 50
RVPD vpd 0 1meg
CVPD vpd 0 2p
VITEST itest 0 {vitest}

* test mode, for the bank and the return's loop gain
VCCT vcct 0 {vdd}
XTEST rfint rfoutt vbc vcct vpdt itestt vcct 0 scoutpa
RINT rfint 0 50
ROUTT rfoutt 0 50
RVPDT vpdt 0 1meg
CVPDT vpdt 0 2p
VITESTT itestt 0 {vitest}

* one npn13G2 unit on q4's own terminal voltages, for beta4 at q4's quiescent point
EQ4C q4cforce 0 xnormal.xcore.d4 0 1
VQ4C q4cforce q4c 0
EQ4B q4bforce 0 xnormal.xcore.y 0 1
VQ4B q4bforce q4b 0
EQ4E q4e 0 xnormal.xcore.e4 0 1
XQ4COPY q4c q4b q4e 0 npn13G2 Nx=1

.control
set iqlist = ( )
let q1_floor = 10
let q4_floor = 10
let bank_floor = 10
let residual_worst = 0
let loop_worst = 0
foreach t -40 -25 -10 5 20 27 35 50 65 80 95 110 125
  option temp=$t
  op
  let iq = -i(vcc)*1e3
  set iqlist = ( $iqlist $&iq )
  if $t = 27
    set iqnominal = $&iq
    echo iq_ma = $&iq
    let iqtest = -i(vcct)*1e3
    echo iq_test_ma = $&iqtest
    let itest_off_ua = i(vitest)*1e6
    echo itest_off_ua = $&itest_off_ua
    let bias_load_ua = (v(xnormal.xcore.x) - v(xnormal.xcore.bias))/(v(balcopy)/0.2m)*1e6
    echo bias_load_ua = $&bias_load_ua

    * rule (1), one q4 unit against four of q3
    let beta4 = i(vq4c)/i(vq4b)
    echo beta4 = $&beta4
    let r3 = v(r3copy)/10u
    let r2y = v(r2ycopy)/60n
    let rule_ratio = 0.25/(r2y/((beta4 - 1)*r3))
    echo rule_ratio = $&rule_ratio
  end

  * rule (1) residual, q3 against q4
  let vbe3 = v(xnormal.xcore.b3)
  let vbe4 = v(xnormal.xcore.y) - v(xnormal.xcore.e4)
  let residual = (vbe3 - vbe4)*1e3
  echo vbe_residual_mv = $&residual

  * least vce of q1, q4 and the bank
  let vce_q1 = v(xnormal.xcore.mid)
  let vce_q4 = v(xnormal.xcore.d4) - v(xnormal.xcore.e4)
  let vce_bank = v(xtest.xcore.col)
  if vce_q1 < q1_floor
    let q1_floor = vce_q1
  end
  if vce_q4 < q4_floor
    let q4_floor = vce_q4
  end
  if vce_bank < bank_floor
    let bank_floor = vce_bank
  end

  * return loop gain, with the bank's base current at x as the disturbance
  * currents come from the drops across the core's resistors
  let r1 = v(r1copy)/0.5m
  let r2 = v(r2copy)/20u
  let rb = v(rbcopy)/0.2m
  let rbal = v(balcopy)/0.2m
  let iret_normal = (v(xnormal.xcore.ret) - v(xnormal.xcore.x))/rb
  let iret_test = (v(xtest.xcore.ret) - v(xtest.xcore.x))/rb
  let i2_normal = (v(xnormal.iref) - v(xnormal.xcore.x))/r1 + iret_normal - (v(xnormal.xcore.x) - v(xnormal.xcore.b2))/r2 - (v(xnormal.xcore.x) - v(xnormal.xcore.base))/rbal - (v(xnormal.xcore.x) - v(xnormal.xcore.bias))/rbal
  let i2_test = (v(xtest.iref) - v(xtest.xcore.x))/r1 + iret_test - (v(xtest.xcore.x) - v(xtest.xcore.b2))/r2 - (v(xtest.xcore.x) - v(xtest.xcore.base))/rbal - (v(xtest.xcore.x) - v(xtest.xcore.bias))/rbal
  let loop = (iret_normal - iret_test)/(i2_normal - i2_test)
  echo loop_gain = $&loop
end

setplot new
let drift = 0
foreach iq $iqlist
  let deviation = abs($iq/$iqnominal - 1)*100
  if deviation > drift
    let drift = deviation
  end
end
echo drift_pct = $&drift
let vce_floor = min(q1_floor, min(q4_floor, bank_floor))
echo vce_min_v = $&vce_floor
echo vce_q1_min_v = $&q1_floor
echo vce_q4_min_v = $&q4_floor
echo vce_bank_min_v = $&bank_floor

* vbc pin left open at 27 c
* the pin is opened here rather than in a third copy, which cost a third of every op of the sweep
* 1 tohm against the pull-downs of the two copies, 100 kohm each, leaves the pin 12.5 nv above ground
option temp=27
alter rvbc = 1e12
op
let iqopen = -i(vcc)*1e3
echo iq_open_ma = $&iqopen
.endc
.end
