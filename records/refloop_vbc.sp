* reference loop gain of pa_bias_ref over the VBC range of the records
.include ../benches/nominal.inc
.include ../design/pa_bias_ref.sp
.param vbcset={vbc} vprobe=1 iprobe=0
* the loop below steps vbcset itself, so a vbc given from outside does not reach the loop
.options method=gear reltol=1e-4

* supply and vbc source
VCC vcc 0 {vdd}
VVBC vbcsource 0 {vbcset}
RVBC vbcsource vbc 1k

* loop opened on the feedback wire
XOP fbload vbc gate vcc 0 pa_opamp
XST gate fb iref vcc 0 pa_ref_stage

* break with series voltage and shunt current injection
VY fb break 0
VINJ fbload break dc 0 ac {vprobe}
IINJ 0 break dc 0 ac {iprobe}

* linearizer input: 100 ohm, q2 as ten diodes, c1
VIREF iref ifeed 0
XRF ifeed x 0 rppd w=4u l=1.27u
xq1 x x 0 0 npn13G2 Nx=1
xq2 x x 0 0 npn13G2 Nx=1
xq3 x x 0 0 npn13G2 Nx=1
xq4 x x 0 0 npn13G2 Nx=1
xq5 x x 0 0 npn13G2 Nx=1
xq6 x x 0 0 npn13G2 Nx=1
xq7 x x 0 0 npn13G2 Nx=1
xq8 x x 0 0 npn13G2 Nx=1
xq9 x x 0 0 npn13G2 Nx=1
xq10 x x 0 0 npn13G2 Nx=1
XC1 x 0 cap_cmim w=81.6u l=81.6u

* start near the answer, because the self-heating hbt stalls gmin stepping when cold
.nodeset v(x)=0.8 v(gate)={vdd-0.9}

.control
set noaskquit
foreach vset 0.10 0.15 0.20 0.25 0.30 0.35
  alterparam vbcset = $vset
  alterparam vprobe = 1
  alterparam iprobe = 0
  reset
  op
  let iref_ua = i(VIREF)*1e6
  echo vbc_v = $vset
  echo iref_ua = $&iref_ua
  ac dec 20 1 10g
  set vrun = $curplot
  alterparam vprobe = 0
  alterparam iprobe = 1
  reset
  ac dec 20 1 10g
  set irun = $curplot
  let tv = -{$vrun}.v(break)/{$vrun}.v(fbload)
  let ti = {$irun}.i(VY)/{$irun}.i(VINJ)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)
  let loop_gain_db = loopdb[0]
  meas ac ugf_hz when loopdb=0
  meas ac phase_ugf find loopph at=ugf_hz
  * a loop with positive feedback at dc shows its phase past 0, which must not read as margin
  let pm_deg = 180 + phase_ugf - 360*(phase_ugf gt 0)
  let ugf_mhz = ugf_hz/1e6
  echo pm_deg = $&pm_deg
  echo ugf_mhz = $&ugf_mhz
  echo loop_gain_db = $&loop_gain_db
end
.endc
.end
