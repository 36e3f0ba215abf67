* detector testbench: vpd against output power at five temperatures
.include nominal.inc
.include ../design/scoutpa.sp
.options method=gear reltol=1e-4 klu

* supply, pins and loads
VCC vcc 0 {vdd}
VVBC vbcsource 0 {vbc}
RVBC vbcsource vbc 1k
VTEST test 0 {vtest}
RITEST itest 0 1k
RLOAD rfout 0 50
RPD vpd 0 1meg
CPD vpd 0 2p

* stepped 2.45 GHz tone, -25 to -7 dBm available in 3 dB steps of 28 ns, which measure/detector.py expects
* the envelope is the open-circuit amplitude, so each level is 2*sqrt(100*P)
VENV envelope 0 pwl(0 0 0.5n 0.035566 28n 0.035566 28.5n 0.050238 56n 0.050238
+ 56.5n 0.070963 84n 0.070963 84.5n 0.100237 112n 0.100237 112.5n 0.141589
+ 140n 0.141589 140.5n 0.200000 168n 0.200000 168.5n 0.282508 196n 0.282508)
BRF rfsource 0 V = v(envelope)*sin(2*3.14159265*2.45e9*time)
RSOURCE rfsource rfin 50

XDUT RFIN RFOUT VBC TEST VPD ITEST VCC 0 scoutpa

.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(rfout) v(vpd)

* every run starts from its own operating point
foreach celsius -40 0 27 85 125
  option temp = $celsius
  tran 8p 196n 0 8p
  wrdata detector_{$celsius}.txt v(rfout) v(vpd)
  destroy all
end
.endc
.end
