* run at {process}, {vdd} V, 27 C{passives}
.include cells.spice
XCORE rfin out iref test itest vcc 0 pa_core_schematic
XSHELL out iref rfout vbc vpd vcc 0 pa_shell
.end
