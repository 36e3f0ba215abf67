.include coil.sp
.include pa_core.sp
.include pa_bias_ref.sp
.include pa_detector.sp

.subckt scoutpa RFIN RFOUT VBC TEST VPD ITEST VCC GND
XCORE RFIN OUT IREF TEST ITEST VCC GND pa_core
XSHELL OUT IREF RFOUT VBC VPD VCC GND pa_shell
.ends scoutpa

* everything around the drawn core
.subckt pa_shell OUT IREF RFOUT VBC VPD VCC GND
XBIASREF VBC IREF VCC GND pa_bias_ref
XDETECTOR OUT VPD VCC GND pa_detector
XMATCH OUT RFOUT VCC GND pa_match

* supply decoupling
XCVCC VCC GND cap_cmim w=120u l=120u ; 21.6 pF, rf ground for the choke

* wire load
XCW1 IREF GND cparasitic c=20f
.ends pa_shell

* collector feed and output match, low pass from 50 ohm to 22 ohm at the collector
.subckt pa_match OUT RFOUT VCC GND
* the 2 pF at the collector shorts the harmonics, since without it the collector rang near 3f0 and peaked at 4.7 V in saturation
XLCHOKE VCC OUT coil l=2n ; resonates the 2 pF, 3 ohm of dc drop
XCOUT OUT GND cap_cmim w=36.5u l=36.5u ; 2 pF
XCBLOCK OUT SERIES cap_cmim w=82u l=82u ; 10 pF dc block, its 6.5 ohm is part of the series arm
XLSERIES SERIES RFOUT coil l=1.8n ; with the shunt capacitor, 50 ohm to 22 ohm at 2.45 GHz
XCSHUNT RFOUT GND cap_cmim w=29.4u l=29.4u ; 1.3 pF
.ends pa_match
