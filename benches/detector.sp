* detector testbench: vpd against output power at -40, 27 and 125 C
.include nominal.inc
.include ../design/scoutpa.sp
.options method=gear reltol=1e-4 klu rshunt=1e12

* supply, pins and loads
VCC vcc 0 {vdd}
VVBC vbcsource 0 {vbc}
RVBC vbcsource vbc 1k
VTEST test 0 {vtest}
RITEST itest 0 1k
RLOAD rfout 0 50
RPD vpd 0 1meg
CPD vpd 0 2p

* stepped 2.45 GHz tone, -25 to -7 dBm available in 3.6 dB steps of 40 ns, long enough for VPD to settle
* the envelope is the open-circuit amplitude, so each level is 2*sqrt(100*P)
VENV envelope 0 pwl(0 0 0.5n 0.035566 40n 0.035566 40.5n 0.053831 80n 0.053831 80.5n 0.081477
+ 120n 0.081477 120.5n 0.12332 160n 0.12332 160.5n 0.18665 200n 0.18665 200.5n 0.282508 240n 0.282508)
BRF rfsource 0 V = v(envelope)*sin(2*3.14159265*2.45e9*time)
RSOURCE rfsource rfin 50

* the specification holds VPD on schematic transistors, so this bench builds scoutpa around the core's
* schematic, with the wire loads that the schematic estimates
XCORE rfin out iref test itest vcc 0 pa_core_schematic
XSHELL out iref rfout vbc vpd vcc 0 pa_shell

.subckt pa_core_schematic IN OUT IREF TEST ITEST VCC GND
XCASCODE IN BASE OUT VCC GND MID CBB pa_cascode
XLINEARIZER IREF BASE BIAS VCC GND X Y B2 B3 E4 D4 RET pa_linearizer
XREPLICA BIAS TEST ITEST VCC GND BANKB COL pa_replica
XCW1 MID GND cparasitic c=60f
XCW2 BASE GND cparasitic c=60f
XCW3 OUT GND cparasitic c=30f
XCW4 X GND cparasitic c=30f
XCW5 BANKB GND cparasitic c=60f
XCW6 COL GND cparasitic c=60f
XCW7 ITEST GND cparasitic c=50f
.ends pa_core_schematic

.control
set noaskquit
save v(envelope) v(rfout) v(vpd)

* every run starts from its own operating point
foreach celsius -40 27 125
  option temp = $celsius
  tran 8p 240n 0 8p
  wrdata detector_{$celsius}.txt v(envelope) v(rfout) v(vpd)
  destroy all
end
.endc
.end
