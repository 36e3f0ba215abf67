* scoutpa replica current in test mode, no RF
.include nominal.inc
.include ../design/scoutpa.sp
* rshunt gives every node a 10 Gohm path to ground, without which an npn13G2 of the replica bank stalled the
* operating point of the extracted core at some corners and mismatch samples
.options method=gear reltol=1e-4 rshunt=1e10
* both ops go straight to gmin stepping, since plain newton from the zero start cools a self-heating npn13G2
* below 0 K within a dozen iterations and ends in nan, and its failed iterations cost more than the stepping itself
.options noopiter

VCC vcc 0 {vdd}
VVBC vbcsource 0 {vbc}
RVBC vbcsource vbc 1k
VTEST test 0 {vdd}
VITEST itest 0 {vitest}
XDUT rfin rfout vbc test vpd itest vcc 0 scoutpa
RIN rfin 0 50
RLOAD rfout 0 50
RVPD vpd 0 1meg
CVPD vpd 0 2p

.control
set noaskquit

* test mode
op
let ichoke = l.xdut.xshell.xmatch.xlchoke.l1#branch
let itest = i(vitest)
let error_pct = abs(100*itest/ichoke - 1)*100
let switch_drop_mv = abs(v(xdut.xcore.bias) - v(xdut.xcore.bankb))*1e3
let itest_ua = itest*1e6
let iq_test_ma = -i(vcc)*1e3
let vce_bank_v = v(xdut.xcore.col)
echo error_pct = $&error_pct
echo switch_drop_mv = $&switch_drop_mv
echo itest_ua = $&itest_ua
echo iq_test_ma = $&iq_test_ma
echo vce_bank_v = $&vce_bank_v

* normal mode, for the quiescent spread at typical
* typical is the only locked corner at 1.5 V, and the other corners skip this op, a quarter to a third of a sample
if abs(v(vcc) - 1.5) < 1e-3
  alter vtest dc=0
  op
  let iq_ma = -i(vcc)*1e3
  let itest_off_ua = i(vitest)*1e6
  echo iq_ma = $&iq_ma
  echo itest_off_ua = $&itest_off_ua
end

.endc
.end
