.include pa_cascode.sp
.include pa_linearizer.sp
.include pa_replica.sp

.subckt pa_core IN OUT IREF TEST ITEST VCC GND
XCASCODE IN BASE OUT VCC GND MID CBB pa_cascode
XLINEARIZER IREF BASE BIAS VCC GND X Y B2 B3 E4 D4 RET pa_linearizer
XREPLICA BIAS TEST ITEST VCC GND BANKB COL pa_replica
.ends pa_core
