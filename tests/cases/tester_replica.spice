* The cells of bench replica
* pa_core, extracted by Magic
.subckt pa_core IN OUT IREF TEST ITEST VCC GND
.ends pa_core
