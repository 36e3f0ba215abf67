* run at {process}, {vdd} V, {celsius} C{passives}
.include cells.spice
XDUT rfin rfout vbc test vpd itest vcc 0 scoutpa
VITEST itest 0 0.8
.end
