.include pa_cascode.sp
.include pa_linearizer.sp
.include pa_replica.sp

.subckt pa_core IN OUT IREF TEST ITEST VCC GND
XCASCODE IN BASE OUT VCC GND pa_cascode
XLINEARIZER IREF BASE BIAS VCC GND pa_linearizer
XREPLICA BIAS TEST ITEST VCC GND pa_replica
.ends pa_core
