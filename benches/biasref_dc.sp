* pa_bias_ref current against vbc, temperature and pin voltage
.include nominal.inc
.include ../design/pa_bias_ref.sp
.param pin=1.0
.options method=gear reltol=1e-4

VCC vcc 0 {vdd}

* reference into the linearizer input
VCCREF vccref 0 dc {vdd} pwl(0 0 1u {vdd})
VVBC vbcsource 0 {vbc}
RVBC vbcsource vbc 100
XREF vbc iref vccref 0 pa_bias_ref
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
.nodeset v(x)=0.8

* same reference with its pin forced
RVBCF vbcsource vbcforced 100
XFORCED vbcforced pinforced vcc 0 pa_bias_ref
VPIN pinforced 0 {pin}

* vbc pin left open
XOPEN vbcopen iopen vcc 0 pa_bias_ref
XCOPEN vbcopen 0 cparasitic c=50f
VOPEN iopen 0 0.8

.control
set noaskquit

* pin headroom at the corner temperature
alterparam pin = 0.75
reset
op
set ilow = $&i(VPIN)
alterparam pin = 1.0
reset
op
set ihigh = $&i(VPIN)
let iref_pin_1v_ua = 1e6*$ihigh
let pin_loss_pct = 100*($ihigh/$ilow - 1)
let vbc_open_v = v(vbcopen)
let iref_open_ua = 1e6*i(VOPEN)
let own_ua = -1e6*(i(VCCREF) + i(VIREF))
echo iref_pin_1v_ua = $&iref_pin_1v_ua
echo pin_loss_pct = $&pin_loss_pct
echo vbc_open_v = $&vbc_open_v
echo iref_open_ua = $&iref_open_ua
echo own_ua = $&own_ua

* power-up with a 1 us supply ramp
tran 5n 20u uic
let ramp_end = 0.9*vccref[length(vccref)-1]
meas tran vcc_up when v(vccref)=ramp_end rise=1
let iend = i(VIREF)[length(vccref)-1]
let settle_error = abs(i(VIREF)/iend - 1)
meas tran settled when settle_error=0.02 cross=last
let startup_us = max(settled - vcc_up, 0)*1e6
echo startup_us = $&startup_us

* temperature sweep at the corner process and supply
option temp = -40
op
set icold = $&i(VIREF)
option temp = 125
op
set ihot = $&i(VIREF)
option temp = 27
op
set iroom = $&i(VIREF)
let iref_ua = 1e6*$iroom
let cold_pct = 100*($icold/$iroom - 1)
let hot_pct = 100*($ihot/$iroom - 1)
let iref_drift_pct = max(abs(cold_pct), abs(hot_pct))
echo iref_ua = $&iref_ua
echo iref_cold_pct = $&cold_pct
echo iref_hot_pct = $&hot_pct
echo iref_drift_pct = $&iref_drift_pct
.endc
.end
