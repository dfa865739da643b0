* ideal stand-ins at 1.2 V
.param vdd=1.2
.temp 25
