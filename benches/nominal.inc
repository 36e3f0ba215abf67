* nominal operating point
.param vdd=1.5 vbc=0.25 vtest=0 vitest=0.8
