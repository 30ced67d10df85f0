* Stand-in for the sign-off header: temperature, supply and the kit's wire load as a plain capacitor
.temp 27
.param vdd=1.2
.subckt cparasitic PLUS MINUS c=0
C1 PLUS MINUS {c}
.ends cparasitic
